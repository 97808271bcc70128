.subckt series_cap sp sn xa xb vss
* C_S, 4 UNITS A SIDE
* capm plate on the source, met3 plate on the pad side where the pad already loads the node
* 14.64 um square units give 0.4375 pF each at the typical corner, 1.75 pF a side
xcs_p1 sp xa sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
xcs_p2 sp xa sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
xcs_p3 sp xa sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
xcs_p4 sp xa sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
xcs_n1 sn xb sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
xcs_n2 sn xb sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
xcs_n3 sn xb sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
xcs_n4 sn xb sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64

* PAD BIAS
* About 200 kohm holds each pad at vss, costing about 0.1 ohm of series loss a side
xrpad_a xa vss vss sky130_fd_pr__res_high_po w=0.35 l=210
xrpad_b xb vss vss sky130_fd_pr__res_high_po w=0.35 l=210
.ends series_cap
