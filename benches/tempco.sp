Bobreso frequency over temperature in both modes
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice
.include fixture.spice

* The temperature is swept here at the corner's process and supply.
xfull oscillator full=1 supply={vdd}
xecon oscillator full=0 supply={vdd}

.save v(xfull.xdut.dp) v(xfull.xdut.dn) v(xecon.xdut.dp) v(xecon.xdut.dn)
.save i(v.xfull.vsupply) i(v.xecon.vsupply)
.save i(l.xfull.xfbar.xfbar.lm) i(l.xecon.xfbar.xfbar.lm)
.save v(xfull.xa) v(xfull.xb)

* The span is a difference of frequencies, in which the warp of the step cancels, so it takes
* 20 ps. At ss_cold that moved both spans by 0.6 ppm or less against 5 ps (make warp-tempco), a
* tenth of the margin being 81 ppm. The absolute offsets printed here read about 480 ppm low.
.param max_step=20e-12
.csparam max_step={max_step}
* 100 ns of settling and 200 cycles down to 604.5 MHz. The envelope is flat by 40 ns, but the tail
* bias still pulls the frequency, with a time constant near 100 ns. On the schematic core at
* ss_cold, a window from 40 ns read 26 ppm (full) and 19 ppm (economy) away from one at 0.75 us
* in a 1.1 us run, and a window from 150 ns 5 and 4 ppm.
.csparam stop_time=435n

.control
set filetype=binary
set oscillators = ( full econ )
set tolerance = 0.01
op
echo "xa_dc_v = $&v(xfull.xa)"
echo "xb_dc_v = $&v(xfull.xb)"
option temp=-40
op
set suffix = "_minus40"
set rawfile = tempco_-40.raw
.endc
.include kick_search.spice
.control
option temp=27
op
set suffix = "_27"
set rawfile = tempco_27.raw
.endc
.include kick_search.spice
.control
option temp=125
op
set suffix = "_125"
set rawfile = tempco_125.raw
.endc
.include kick_search.spice
.end
