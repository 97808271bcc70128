Tail headroom of the core, both modes
* Fields in double angle brackets are filled in by bobreso/headroom.py: paths, the step, the saves of the tail nodes and devices that it finds in the netlist, and the kick search of benches/kick_search.spice.
.include "<<header>>"
.include "<<netlist>>"
.include "<<root>>/benches/resonator.spice"
.include "<<root>>/cells/bobreso.spice"
.include "<<root>>/benches/fixture.spice"

xfull oscillator full=1 supply={vdd}
xecon oscillator full=0 supply={vdd}
.save i(l.xfull.xfbar.xfbar.lm) i(v.xfull.vsupply)
.save i(l.xecon.xfbar.xfbar.lm) i(v.xecon.vsupply)
<<tail_saves>>

* RUN
* The kick search starts each oscillator 5.5% below the swing its pilots read, which they read
* 1 to 4.3% high, so each mode starts within a few percent of its settled swing. In scratch runs
* of this bench to 435 ns on the schematic at tt and ss_cold (cells of commit f7604d1), the least
* margin from 60 to 120 ns read 0.1 to 0.4 mV above that from 120 to 435 ns, in both modes.
* No frequency is read here. At ss_cold, 20 ps moved the least margin by 0.03 mV against 5 ps
* (make warp-headroom).
.param max_step=<<max_step>>
.csparam max_step={max_step}
.csparam stop_time=1.2e-07
.control
set num_threads=1
set filetype=binary
set oscillators = ( full econ )
set tolerance = 0.01
set suffix = ""
set rawfile = headroom.raw
op
<<kick_search>>
.endc
.end
