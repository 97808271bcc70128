Bobreso supply pushing in full mode
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice
.include fixture.spice

* The supply is swept here at the corner's process and temperature.
xlow oscillator full=1 supply=1.62
xmiddle oscillator full=1 supply=1.80
xhigh oscillator full=1 supply=1.98

.save v(xlow.xdut.dp) v(xlow.xdut.dn) v(xmiddle.xdut.dp) v(xmiddle.xdut.dn) v(xhigh.xdut.dp) v(xhigh.xdut.dn)
.save i(v.xlow.vsupply) i(v.xmiddle.vsupply) i(v.xhigh.vsupply)
.save i(l.xlow.xfbar.xfbar.lm) i(l.xmiddle.xfbar.xfbar.lm) i(l.xhigh.xfbar.xfbar.lm)
.save v(xmiddle.xa) v(xmiddle.xb)

* The pushing is a difference of frequencies, in which the warp of the step cancels, so it takes
* 20 ps. At ss_cold that moved it by 1.0 ppm/V against 5 ps (make warp-push), a tenth of its margin
* being 42 ppm/V. The absolute offsets printed here read about 480 ppm low.
.param max_step=20e-12
.csparam max_step={max_step}
* 100 ns of settling and 200 cycles down to 604.5 MHz. The envelope is flat by 40 ns, but the tail
* bias still pulls the frequency, with a time constant near 100 ns. On the schematic core at
* ss_cold, a window from 40 ns read 26 ppm (full) and 19 ppm (economy) away from one at 0.75 us
* in a 1.1 us run, and a window from 150 ns 5 and 4 ppm.
.csparam stop_time=435n

.control
set filetype=binary
set oscillators = ( low middle high )
set tolerance = 0.01
set suffix = ""
op
echo "xa_dc_v = $&v(xmiddle.xa)"
echo "xb_dc_v = $&v(xmiddle.xb)"

set rawfile = push.raw
.endc
.include kick_search.spice
.end
