* PROBES OF THE CORE
* Each probe holds one core in one mode, as the subcircuit composed that the including deck
* defines, and drives one port with 1 A AC:
* - drain: the differential drain impedance with both pads at AC ground, so that the gate and
*   Miller capacitances load each drain as they do in the running oscillator
* - source: the pad impedance with both drains and the other pad at AC ground, where each device
*   looks into its source as a common-gate stage
* - port: the impedance between the pads that the resonator sees, a check only
.subckt supplied_core dp dn xa xb full=0
vsupply vdd 0 {vdd}
vfull full 0 {full*vdd}
iref vdd iref 20u
rref vdd iref 5meg
xip vdd iref full dp dn xa xb composed full={full}
.ends supplied_core

.subckt drain_probe full=0
xcore dp dn xa xb supplied_core full={full}
cground_xa xa 0 1
cground_xb xb 0 1
iprobe dn dp dc 0 ac 1
.ends drain_probe

.subckt source_probe full=0
xcore dp dn xa xb supplied_core full={full}
cground_dp dp 0 1
cground_dn dn 0 1
cground_xb xb 0 1
iprobe 0 xa dc 0 ac 1
.ends source_probe

.subckt port_probe full=0
xcore dp dn xa xb supplied_core full={full}
iprobe xb xa dc 0 ac 1
.ends port_probe

xdrain_econ drain_probe full=0
xsource_econ source_probe full=0
xport_econ port_probe full=0
xdrain_full drain_probe full=1
xsource_full source_probe full=1
xport_full port_probe full=1
