Drain, source and pad probes of the transistor core at f_s'
* Fields in double angle brackets are filled in by bobreso/model.py: paths, the supply, the C_L code as the levels of cl2, cl1 and cl0, and the AC runs with their readings of each probe.
.include "<<header>>"
.include "<<netlist>>"
.param vdd=<<vdd>>

* CORE UNDER TEST
* The transistor core takes its mode from the full pin, so the full parameter is left unused.
.subckt composed vdd iref full dp dn xa xb full=0
xcore vdd 0 iref full <<code_pins>> dp dn dn dp xa xb osc_core
xbuffer vdd 0 dp dn clk clock_buffer
xwires dp dn xa xb clk 0 wire_loads
cload clk 0 50f
.ends composed

.include "<<root>>/benches/core_probes.spice"

.control
set num_threads=1
op
<<readings>>
.endc
.end
