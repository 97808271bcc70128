Bobreso supply pushing in full mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice
.include fixture.spice

* The supply is swept here at the corner's process and temperature.
xlow oscillator full=1 supply=1.62
xmiddle oscillator full=1 supply=1.80
xhigh oscillator full=1 supply=1.98

.save v(xlow.xdut.dp) v(xlow.xdut.dn) v(xmiddle.xdut.dp) v(xmiddle.xdut.dn) v(xhigh.xdut.dp) v(xhigh.xdut.dn)
.save v(xmiddle.xa) v(xmiddle.xb)

* one integration method and a step of at most 5 ps in every frequency bench
.param max_step=5e-12
.tran 5p 1.1u 0 {max_step}

.control
set filetype=binary
op
echo "xa_dc_v = $&v(xmiddle.xa)"
echo "xb_dc_v = $&v(xmiddle.xb)"
run
write push.raw
.endc
.end
