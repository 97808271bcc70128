Bobreso oscillation frequency and supply current in both modes
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice
.include fixture.spice

xfull oscillator full=1 supply={vdd}
xecon oscillator full=0 supply={vdd}

.save v(xfull.xdut.dp) v(xfull.xdut.dn) v(xfull.clk) i(v.xfull.vsupply)
.save v(xecon.xdut.dp) v(xecon.xdut.dn) v(xecon.clk) i(v.xecon.vsupply)
.save v(xfull.xa) v(xfull.xb) v(xecon.xa) v(xecon.xb)
.save i(l.xfull.xfbar.xfbar.lm) i(l.xecon.xfbar.xfbar.lm)

* The trapezoidal rule reads the resonance low by (omega h)^2 / 12, which is 59 ppm at 7 ps, a
* tenth of the economy margin at ss_cold being 78 ppm (make warp-osc compares 2.5 ps).
.param max_step=7e-12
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
set suffix = ""
op
echo "xa_dc_full_v = $&v(xfull.xa)"
echo "xb_dc_full_v = $&v(xfull.xb)"
echo "xa_dc_econ_v = $&v(xecon.xa)"
echo "xb_dc_econ_v = $&v(xecon.xb)"

set rawfile = osc.raw
.endc
.include kick_search.spice
.end
