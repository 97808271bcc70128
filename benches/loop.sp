Bobreso broken-loop gain over C_L codes and modes
.param vdd=1.8
.include resonator.spice

* BROKEN LOOP
* Core a has both gates broken and driven antiphase from one floating source. Its drains carry
* the gates of core b, a whole replica with its own sources, resonator and loads, so the load
* keeps the negative input conductance of a degenerated gate. Core c does the same for b.
.subckt broken_loop full=0 code=0
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vfull full_drive 0 {full*vdd}
rfull full_drive full 1k
vcode2 code2_drive 0 {floor(code/4)*vdd}
rcode2 code2_drive cl2 1k
vcode1 code1_drive 0 {(floor(code/2)-2*floor(code/4))*vdd}
rcode1 code1_drive cl1 1k
vcode0 code0_drive 0 {(code-2*floor(code/2))*vdd}
rcode0 code0_drive cl0 1k

* reference currents, 20 uA with 5 Mohm of output resistance
iref_a vdd iref_a 20u
rref_a vdd iref_a 5meg
iref_b vdd iref_b 20u
rref_b vdd iref_b 5meg
iref_c vdd iref_c 20u
rref_c vdd iref_c 5meg

xcore_a vdd 0 iref_a full cl2 cl1 cl0 dp_a dn_a gp_a gn_a xa_a xb_a osc_core
xfbar_a xa_a xb_a 0 fbar_package
xcore_b vdd 0 iref_b full cl2 cl1 cl0 dp_b dn_b dn_a dp_a xa_b xb_b osc_core
xfbar_b xa_b xb_b 0 fbar_package
xcore_c vdd 0 iref_c full cl2 cl1 cl0 dp_c dn_c dn_b dp_b xa_c xb_c osc_core
xfbar_c xa_c xb_c 0 fbar_package

* gate bias from the opposite drains, open above a few Hz
lbias_p dn_a gp_a 1k
lbias_n dp_a gn_a 1k
cinject_p inject_p gp_a 1
cinject_n inject_n gn_a 1
vinject inject_p inject_n dc 0 ac 1
rcommon_p inject_p 0 1k
rcommon_n inject_n 0 1k
.ends broken_loop

xecon0 broken_loop full=0 code=0
xecon1 broken_loop full=0 code=1
xecon2 broken_loop full=0 code=2
xecon3 broken_loop full=0 code=3
xecon4 broken_loop full=0 code=4
xecon5 broken_loop full=0 code=5
xecon6 broken_loop full=0 code=6
xecon7 broken_loop full=0 code=7
xfull0 broken_loop full=1 code=0
xfull1 broken_loop full=1 code=1
xfull2 broken_loop full=1 code=2
xfull3 broken_loop full=1 code=3
xfull4 broken_loop full=1 code=4
xfull5 broken_loop full=1 code=5
xfull6 broken_loop full=1 code=6
xfull7 broken_loop full=1 code=7

* SAVED NODES
.save v(xecon0.dp_a) v(xecon0.dn_a) v(xecon0.gp_a) v(xecon0.gn_a)
.save v(xecon1.dp_a) v(xecon1.dn_a) v(xecon1.gp_a) v(xecon1.gn_a)
.save v(xecon2.dp_a) v(xecon2.dn_a) v(xecon2.gp_a) v(xecon2.gn_a)
.save v(xecon3.dp_a) v(xecon3.dn_a) v(xecon3.gp_a) v(xecon3.gn_a)
.save v(xecon4.dp_a) v(xecon4.dn_a) v(xecon4.gp_a) v(xecon4.gn_a)
.save v(xecon5.dp_a) v(xecon5.dn_a) v(xecon5.gp_a) v(xecon5.gn_a)
.save v(xecon6.dp_a) v(xecon6.dn_a) v(xecon6.gp_a) v(xecon6.gn_a)
.save v(xecon7.dp_a) v(xecon7.dn_a) v(xecon7.gp_a) v(xecon7.gn_a)
.save v(xfull0.dp_a) v(xfull0.dn_a) v(xfull0.gp_a) v(xfull0.gn_a)
.save v(xfull1.dp_a) v(xfull1.dn_a) v(xfull1.gp_a) v(xfull1.gn_a)
.save v(xfull2.dp_a) v(xfull2.dn_a) v(xfull2.gp_a) v(xfull2.gn_a)
.save v(xfull3.dp_a) v(xfull3.dn_a) v(xfull3.gp_a) v(xfull3.gn_a)
.save v(xfull4.dp_a) v(xfull4.dn_a) v(xfull4.gp_a) v(xfull4.gn_a)
.save v(xfull5.dp_a) v(xfull5.dn_a) v(xfull5.gp_a) v(xfull5.gn_a)
.save v(xfull6.dp_a) v(xfull6.dn_a) v(xfull6.gp_a) v(xfull6.gn_a)
.save v(xfull7.dp_a) v(xfull7.dn_a) v(xfull7.gp_a) v(xfull7.gn_a)
.save v(xecon0.xa_a) v(xecon0.xb_a) v(xfull0.xa_a) v(xfull0.xb_a)

.control
set num_threads=1
set filetype=binary
* Each sweep solves the operating point afresh, so it goes straight to source stepping. On this
* deck at tt (extracted core, ngspice alone) dynamic gmin stepping took 48 s and source stepping
* 13 s. The first sweep keeps its operating point as plot op1 for the levels below.
option noopiter gminsteps=0 keepopinfo

* NEAR F_S', THEN THE WHOLE BAND
* Against gmin stepping, 10 kHz steps over 602 to 610 MHz and 100 points a decade (commit
* 6c179a1), this deck moved every gain by at most 0.18% and read every spur at most 0.019 dB
* lower, all 16 of each at tt and ss_cold on the extracted core (signoff sim loop). The main
* crossings lay within 605.4 to 606.2 MHz there, and post fails one outside the fine sweep.
ac lin 201 604.5e6 608.5e6
write loop_fine.raw

* PAD AND DRAIN LEVELS
setplot op1
echo "xa_dc_econ_v = $&v(xecon0.xa_a)"
echo "xb_dc_econ_v = $&v(xecon0.xb_a)"
echo "xa_dc_full_v = $&v(xfull0.xa_a)"
echo "xb_dc_full_v = $&v(xfull0.xb_a)"
echo "drain_dc_econ_v = $&v(xecon0.dp_a)"
echo "drain_dc_full_v = $&v(xfull0.dp_a)"

* The second solve failed its source stepping at ff_cold on commit e38e3d7, and ngspice's
* transient operating point then ran for more than 13 minutes, so the circuit is reset before it
* and solved as for the first sweep. At tt that moved every spur by at most 0.00003 dB.
reset
option noopiter gminsteps=0 keepopinfo
ac dec 25 100e6 20e9
write loop_wide.raw
.endc
.end
