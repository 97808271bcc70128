Bobreso carrier amplitude in one mode, C_L code 0
* Fields in double angle brackets are filled in by bobreso/noise.py: paths, the step, the run length, the mode name and its strap level (1 full, 0 economy), and the kick search of benches/kick_search.spice.
.include "<<header>>"
.include "<<netlist>>"
.include "<<root>>/benches/resonator.spice"
.include "<<root>>/cells/bobreso.spice"
.include "<<root>>/benches/fixture.spice"

x<<mode>> oscillator full=<<full>> supply={vdd}
.save v(x<<mode>>.xdut.dp) v(x<<mode>>.xdut.dn) i(l.x<<mode>>.xfbar.xfbar.lm) i(v.x<<mode>>.vsupply)

.param max_step=<<max_step>>
.csparam max_step={max_step}
.csparam stop_time=<<stop>>
.control
set num_threads=1
set filetype=binary
set oscillators = ( <<mode>> )
set tolerance = 0.01
set suffix = ""
set rawfile = carrier_<<mode>>.raw
op
<<kick_search>>
.endc
.end
