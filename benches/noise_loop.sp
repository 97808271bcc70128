Bobreso opened loop, noise at the zero-phase crossing, C_L code 0
* Fields in double angle brackets are filled in by bobreso/noise.py: paths, the mode name and its strap level (1 full, 0 economy).
.include "<<header>>"
.include "<<netlist>>"
.include "<<root>>/benches/resonator.spice"
* The header's options select KLU, under which ngspice refuses .noise. A later option line
* wins, so this deck goes back to the Sparse 1.3 solver.
.option sparse

* SUPPLY, REFERENCES AND STRAPS
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vfull full_drive 0 {<<full>>*vdd}
rfull full_drive full 1k
rcode2 cl2 0 1k
rcode1 cl1 0 1k
rcode0 cl0 0 1k
iref_a vdd iref_a 20u
rref_a vdd iref_a 5meg
iref_b vdd iref_b 20u
rref_b vdd iref_b 5meg
iref_c vdd iref_c 20u
rref_c vdd iref_c 5meg

* BROKEN LOOP
* as in benches/loop.sp: core a is driven at its gates, and whole replicas b and c load its drains
xcore_a vdd 0 iref_a full cl2 cl1 cl0 dp_a dn_a gp_a gn_a xa_a xb_a osc_core
xfbar_a xa_a xb_a 0 fbar_package
xcore_b vdd 0 iref_b full cl2 cl1 cl0 dp_b dn_b dn_a dp_a xa_b xb_b osc_core
xfbar_b xa_b xb_b 0 fbar_package
xcore_c vdd 0 iref_c full cl2 cl1 cl0 dp_c dn_c dn_b dp_b xa_c xb_c osc_core
xfbar_c xa_c xb_c 0 fbar_package
lbias_p dn_a gp_a 1k
lbias_n dp_a gn_a 1k
cinject_p inject_p gp_a 1
cinject_n inject_n gn_a 1
vinject inject_p inject_n dc 0 ac 1
rcommon_p inject_p 0 1k
rcommon_n inject_n 0 1k

* NYQUIST PROBE
* a lone res_high_po of the load's width, whose noise must read 4kTR
xprobe probe 0 0 sky130_fd_pr__res_high_po w=5.73 l=3.15
iprobe 0 probe dc 0 ac 1

.control
set num_threads=1
set filetype=binary
op
ac lin 401 604.5meg 608.5meg
write loop_ac_<<mode>>.raw v(dp_a) v(dn_a) v(gp_a) v(gn_a)
* one summary a point keeps every device's share
noise v(dn_a, dp_a) vinject lin 401 604.5meg 608.5meg 1
setplot noise1
write loop_noise_<<mode>>.raw all
ac lin 1 606meg 606meg
write probe_ac_<<mode>>.raw v(probe)
noise v(probe) iprobe lin 1 606meg 606meg 1
setplot noise3
write probe_noise_<<mode>>.raw onoise_spectrum
.endc
.end
