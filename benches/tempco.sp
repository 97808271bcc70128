Bobreso frequency over temperature in both modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice
.include fixture.spice

* The temperature is swept here at the corner's process and supply.
xfull oscillator full=1 supply={vdd}
xecon oscillator full=0 supply={vdd}

.save v(xfull.xdut.dp) v(xfull.xdut.dn) v(xecon.xdut.dp) v(xecon.xdut.dn)
.save v(xfull.xa) v(xfull.xb)

.control
set filetype=binary
op
echo "xa_dc_v = $&v(xfull.xa)"
echo "xb_dc_v = $&v(xfull.xb)"
foreach temperature -40 27 125
  option temp=$temperature
  tran 5p 1.1u 0 5p
  write tempco_{$temperature}.raw
end
.endc
.end
