Cross-coupled pair transconductance, load and drain capacitance in both modes
.param vdd=1.8
.include ../cells/cross_pair.spice

* PAIR WITH ITS GATES AT AC GROUND
* Each gate takes its DC level from the opposite drain through a large inductor, the sources
* are fed by the mode's tail current, and 1 A of AC into dp reads the drain admittance.
.subckt pair_probe full=0 tail=1.5m
vsupply vdd 0 {vdd}
vfull full 0 {full*vdd}
xpair vdd 0 full dp dn gp gn sp sn cross_pair
lbias_p dn gp 1k
lbias_n dp gn 1k
cground_p gp 0 1
cground_n gn 0 1
itail_p sp 0 {tail}
itail_n sn 0 {tail}
csource_p sp 0 1
csource_n sn 0 1
iprobe 0 dp dc 0 ac 1
.ends pair_probe

xecon pair_probe full=0 tail=2.2m
xfull pair_probe full=1 tail=5.2m

.control
op
let gm_econ = @m.xecon.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let gm_full = @m.xfull.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
echo "gm_econ_ms = $&gm_econ"
echo "gm_full_ms = $&gm_full"
echo "drain_dc_econ_v = $&v(xecon.dp)"
echo "drain_dc_full_v = $&v(xfull.dp)"
let vgs_econ = v(xecon.gp) - v(xecon.sp)
let vgs_full = v(xfull.gp) - v(xfull.sp)
echo "vgs_econ_v = $&vgs_econ"
echo "vgs_full_v = $&vgs_full"
ac lin 1 606e6 606e6
let y_econ = 1 / v(xecon.dp)
let y_full = 1 / v(xfull.dp)
let cdrain_econ = imag(y_econ) / (2 * pi * 606e6) * 1e15
let cdrain_full = imag(y_full) / (2 * pi * 606e6) * 1e15
let rload_econ = 1 / real(y_econ)
let rload_full = 1 / real(y_full)
echo "cdrain_econ_ff = $&cdrain_econ"
echo "cdrain_full_ff = $&cdrain_full"
echo "rload_econ_ohm = $&rload_econ"
echo "rload_full_ohm = $&rload_full"
.endc
.end
