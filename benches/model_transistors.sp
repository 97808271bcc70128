Transistors beside the model, both modes
* Fields in double angle brackets are filled in by bobreso/model.py: paths, the step and the kick search of benches/kick_search.spice.
.include "<<header>>"
.include "<<netlist>>"
.include "<<root>>/benches/resonator.spice"
.include "<<root>>/cells/bobreso.spice"
.include "<<root>>/benches/fixture.spice"

xecon oscillator full=0 supply={vdd}
xfull oscillator full=1 supply={vdd}
.save v(xecon.xdut.dp) v(xecon.xdut.dn) i(l.xecon.xfbar.xfbar.lm) i(v.xecon.vsupply)
.save v(xfull.xdut.dp) v(xfull.xdut.dn) i(l.xfull.xfbar.xfbar.lm) i(v.xfull.vsupply)

* The row compares two oscillators at one step, whose warp of the resonance cancels. 20 ps moved
* the difference by 3.9 ppm at tt and 0.6 ppm at ss_hot against 5 ps (make warp-model).
.param max_step=<<max_step>>
.csparam max_step={max_step}
.csparam stop_time=4.35e-07

.control
set num_threads=1
set filetype=binary
set oscillators = ( econ full )
set tolerance = 0.01
set suffix = ""
set rawfile = model_transistors.raw
op
<<kick_search>>
.endc
.end
