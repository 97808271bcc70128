Model oscillation frequency in both modes
* Fields in double angle brackets are filled in by bobreso/model.py: paths, the step, the model parameters of each mode from the fit, and the kick search of benches/kick_search.spice.
.include "<<header>>"
.include "<<netlist>>"
.include "<<root>>/benches/resonator.spice"
.include "<<root>>/cells/bobreso.spice"
.include "<<root>>/benches/fixture.spice"
.include "<<root>>/benches/model_core.spice"

* MODEL PARAMETERS
.param gm_econ=<<gm_econ>> gmb_econ=<<gmb_econ>> gds_econ=<<gds_econ>> i_tail_econ=<<i_tail_econ>>
+ r_load_econ=<<r_load_econ>> c_drain_econ=<<c_drain_econ>> c_source_econ=<<c_source_econ>>
+ c_series_econ=<<c_series_econ>>
.param gm_full=<<gm_full>> gmb_full=<<gmb_full>> gds_full=<<gds_full>> i_tail_full=<<i_tail_full>>
+ r_load_full=<<r_load_full>> c_drain_full=<<c_drain_full>> c_source_full=<<c_source_full>>
+ c_series_full=<<c_series_full>>

* MODEL OSCILLATOR
* named as the fixture's, so the kick search drives both alike
.subckt model_oscillator full=0
vsupply vdd 0 {vdd}
xmodel vdd dp dn xa xb model_core full={full}
xfbar xa xb 0 fbar_package
.ends model_oscillator

xmodel_econ model_oscillator full=0
xmodel_full model_oscillator full=1
.save v(xmodel_econ.dp) v(xmodel_econ.dn) i(l.xmodel_econ.xfbar.xfbar.lm) i(v.xmodel_econ.vsupply)
.save v(xmodel_full.dp) v(xmodel_full.dn) i(l.xmodel_full.xfbar.xfbar.lm) i(v.xmodel_full.vsupply)

* The model settles more slowly than the transistors from its start, and costs little, so it
* runs to 1.5 us and is timed from 1.1 us (MODEL_WINDOW_START in bobreso/model.py). Its kick
* aims at 0.9 of the swing that its pilots read.
.param max_step=<<max_step>>
.csparam max_step={max_step}
.csparam stop_time=1.5e-06

.control
set num_threads=1
set filetype=binary
set oscillators = ( model_econ model_full )
set tolerance = 0.01
set suffix = ""
set start_share = 0.9
set rawfile = model_oscillators.raw
op
<<kick_search>>
.endc
.end
