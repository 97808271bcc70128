Drain, source and pad probes of the Verilog-A core at f_s'
* Fields in double angle brackets are filled in by bobreso/model.py: the project root, the supply, the model parameters of each mode in this step of the fit, and the AC runs with their readings of each probe.
.include "<<root>>/cells/wire_loads.spice"
.include "<<root>>/benches/model_core.spice"
.param vdd=<<vdd>>

* MODEL PARAMETERS
.param gm_econ=<<gm_econ>> gmb_econ=<<gmb_econ>> gds_econ=<<gds_econ>> i_tail_econ=<<i_tail_econ>>
+ r_load_econ=<<r_load_econ>> c_drain_econ=<<c_drain_econ>> c_source_econ=<<c_source_econ>>
+ c_series_econ=<<c_series_econ>>
.param gm_full=<<gm_full>> gmb_full=<<gmb_full>> gds_full=<<gds_full>> i_tail_full=<<i_tail_full>>
+ r_load_full=<<r_load_full>> c_drain_full=<<c_drain_full>> c_source_full=<<c_source_full>>
+ c_series_full=<<c_series_full>>

* CORE UNDER TEST
.subckt composed vdd iref full dp dn xa xb full=0
xmodel vdd dp dn xa xb model_core full={full}
.ends composed

.include "<<root>>/benches/core_probes.spice"

.control
set num_threads=1
op
<<readings>>
.endc
.end
