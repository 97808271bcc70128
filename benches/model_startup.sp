Model start-up from a 100 uV differential kick in economy mode
* Fields in double angle brackets are filled in by bobreso/model.py: the project root, the supply, the model parameters of both modes from the fit, the run length, the step and the name of the raw file.
.include "<<root>>/cells/wire_loads.spice"
.include "<<root>>/benches/resonator.spice"
.include "<<root>>/benches/model_core.spice"
.param vdd=<<vdd>>
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

* MODEL PARAMETERS
.param gm_econ=<<gm_econ>> gmb_econ=<<gmb_econ>> gds_econ=<<gds_econ>> i_tail_econ=<<i_tail_econ>>
+ r_load_econ=<<r_load_econ>> c_drain_econ=<<c_drain_econ>> c_source_econ=<<c_source_econ>>
+ c_series_econ=<<c_series_econ>>
.param gm_full=<<gm_full>> gmb_full=<<gmb_full>> gds_full=<<gds_full>> i_tail_full=<<i_tail_full>>
+ r_load_full=<<r_load_full>> c_drain_full=<<c_drain_full>> c_source_full=<<c_source_full>>
+ c_series_full=<<c_series_full>>

vsupply vdd 0 {vdd}
xcore vdd dp dn xa xb model_core full=0
xfbar xa xb 0 fbar_package

* KICK
* the startup bench's 0.3 uA step between the drains
ikick dp dn pwl(0 0 1n 0 1.01n 0.3u)

.save v(dp) v(dn) i(l.xfbar.xfbar.lm) v(xfbar.xfbar.motional_1) v(xfbar.xfbar.motional_2)

.control
set num_threads=1
set filetype=binary
option interp
tran 0.1n <<stop>> 0 <<step>>
write <<raw>>
.endc
.end
