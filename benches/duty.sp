Bobreso output duty cycle in both modes
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice
.include fixture.spice

* No seed is set here, so each sample of a row draws its own mismatch.
xfull oscillator full=1 supply={vdd}
xecon oscillator full=0 supply={vdd}

.save v(xfull.clk) v(xecon.clk) v(xfull.xdut.dp) v(xfull.xdut.dn) v(xecon.xdut.dp) v(xecon.xdut.dn)
.save i(v.xfull.vsupply) i(v.xecon.vsupply)
.save i(l.xfull.xfbar.xfbar.lm) i(l.xecon.xfbar.xfbar.lm)
.save v(xfull.xa) v(xfull.xb)

* The duty cycle is read at interpolated edges, so it takes 20 ps. At tt that moved it by 0.04
* points against 5 ps (make warp-duty), where the nearest sample keeps 2.1 points to its limit.
.param max_step=20e-12
.csparam max_step={max_step}
* 40 ns of settling and 40 cycles down to 604.5 MHz
.csparam stop_time=110n

.control
set filetype=binary
set oscillators = ( full econ )
* The duty cycle moves by 0.04% for a start 3% below the settled swing (osc at tt), so the
* search stops at 5%.
set tolerance = 0.05
set suffix = ""
op
echo "xa_dc_v = $&v(xfull.xa)"
echo "xb_dc_v = $&v(xfull.xb)"

set rawfile = duty.raw
.endc
.include kick_search.spice
.end
