Transformer bench, series capacitors against the bench resonator
* Fields in double angle brackets are filled in by bobreso/transformer.py: the kit header, the series capacitor cell, the resonator, the pad probe voltage and the raw file.
.include "<<header>>"
.include "<<cell>>"
.include "<<resonator>>"

* IMPEDANCE BETWEEN THE SOURCE NODES
xtransformer sp sn xa xb 0 series_cap
xresonator xa xb fbar
itest sn sp dc 0 ac 1
* The source nodes touch only capacitors, so 1 Gohm gives each a DC level.
* Both in series load the sweep by under 0.1 ppm.
rhold_p sp 0 1g
rhold_n sn 0 1g

* ONE C_S AND ONE PAD RESISTOR
xprobe cp 0 pa 0 0 series_cap
vcs cp 0 dc 0 ac 1
vpad pa 0 dc <<pad_voltage>>

.control
set num_threads=1
set filetype=binary
op
write <<raw>> vpad#branch
set appendwrite
ac lin 1 606meg 606meg
write <<raw>> vcs#branch
ac lin 20001 603meg 610meg
write <<raw>> v(sp) v(sn)
.endc
.end
