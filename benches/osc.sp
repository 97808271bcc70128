Bobreso oscillation frequency and supply current in both modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice
.include fixture.spice

xfull oscillator full=1 supply={vdd}
xecon oscillator full=0 supply={vdd}

.save v(xfull.xdut.dp) v(xfull.xdut.dn) v(xfull.clk) i(v.xfull.vsupply)
.save v(xecon.xdut.dp) v(xecon.xdut.dn) v(xecon.clk) i(v.xecon.vsupply)
.save v(xfull.xa) v(xfull.xb) v(xecon.xa) v(xecon.xb)
.save v(xfull.xdut.xcore.source_p) v(xfull.xdut.xcore.xtail.xa_p) v(xfull.xdut.xcore.xtail.xb_p)
.save @m.xfull.xdut.xcore.xtail.xma_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfull.xdut.xcore.xtail.xmb_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfull.xdut.xcore.xtail.xmca_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfull.xdut.xcore.xtail.xmcb_p.msky130_fd_pr__nfet_01v8[vdsat]

* one integration method and a step of at most 5 ps in every frequency bench
.param max_step=5e-12
.tran 5p 1.1u 0 {max_step}

.control
set filetype=binary
op
echo "xa_dc_full_v = $&v(xfull.xa)"
echo "xb_dc_full_v = $&v(xfull.xb)"
echo "xa_dc_econ_v = $&v(xecon.xa)"
echo "xb_dc_econ_v = $&v(xecon.xb)"
run
write osc.raw
.endc
.end
