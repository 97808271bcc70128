* VERILOG-A CORE
* A deck that includes this file defines both modes' parameters as .params gm_econ, gm_full and
* so on, and full picks one set. The wire loads come from cells/wire_loads.spice, which each deck
* includes itself, because cells/bobreso.spice includes it too.
* The pads float at DC behind C_s, so 1 Gohm gives each a level. The transistor core holds
* them through its own 200 kohm.
.subckt model_core vdd dp dn xa xb full=0
ncore vdd dp dn xa xb core
+ gm={full ? gm_full : gm_econ} gmb={full ? gmb_full : gmb_econ} gds={full ? gds_full : gds_econ}
+ i_tail={full ? i_tail_full : i_tail_econ} r_load={full ? r_load_full : r_load_econ}
+ c_drain={full ? c_drain_full : c_drain_econ} c_source={full ? c_source_full : c_source_econ}
+ c_series={full ? c_series_full : c_series_econ}
rhold_a xa 0 1g
rhold_b xb 0 1g
xwires dp dn xa xb 0 0 wire_loads
.ends model_core

.model core bobreso_core
