Bobreso full-mode tail headroom at the bottom of the swing
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice
.include fixture.spice

* Device quantities of the tail are probed by name, so this bench runs on the schematic only.
xfull oscillator full=1 supply={vdd}

.save v(xfull.xdut.dp) v(xfull.xdut.dn) i(v.xfull.vsupply) i(l.xfull.xfbar.xfbar.lm)
.save v(xfull.xdut.xcore.source_p) v(xfull.xdut.xcore.xtail.xa_p) v(xfull.xdut.xcore.xtail.xb_p)
.save @m.xfull.xdut.xcore.xtail.xma_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfull.xdut.xcore.xtail.xmb_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfull.xdut.xcore.xtail.xmca_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfull.xdut.xcore.xtail.xmcb_p.msky130_fd_pr__nfet_01v8[vdsat]

.param max_step=5e-12
.csparam max_step={max_step}
.csparam stop_time=435n

.control
set filetype=binary
set oscillators = ( full )
set tolerance = 0.01
set suffix = ""
op
set rawfile = headroom.raw
.endc
.include kick_search.spice
.end
