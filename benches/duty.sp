Bobreso output duty cycle in both modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice
.include fixture.spice

* No seed is set here, so each sample of a row draws its own mismatch.
xfull oscillator full=1 supply={vdd}
xecon oscillator full=0 supply={vdd}

.save v(xfull.clk) v(xecon.clk) v(xfull.xdut.dp) v(xfull.xdut.dn) v(xecon.xdut.dp) v(xecon.xdut.dn)
.save v(xfull.xa) v(xfull.xb)

* one integration method and a step of at most 5 ps in every frequency bench
.param max_step=5e-12
.tran 5p 0.35u 0 {max_step}

.control
set filetype=binary
op
echo "xa_dc_v = $&v(xfull.xa)"
echo "xb_dc_v = $&v(xfull.xb)"
run
write duty.raw
.endc
.end
