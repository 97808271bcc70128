.subckt clock_buffer vdd vss inp inn clk

* BIAS
* The tail is four fingers of the width of xmbias, as drawn, so that the 4:1 ratio holds within
* one model bin. A single w 16 device sits in another bin and gave 9% more current at ss_cold.
* The resistor is drawn as two strips, whose heads add to it.
xrbias_a vdd bias_mid vss sky130_fd_pr__res_high_po w=1.41 l=18 $ with xrbias_b, 381 uA of tail at tt and 300 uA at ss_cold
xrbias_b bias_mid nbias vss sky130_fd_pr__res_high_po w=1.41 l=18 $ second strip
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xmtail0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four fingers, 4:1
xmtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second finger
xmtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ third finger
xmtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fourth finger

* INPUT PAIR
xmpair_p limit_n inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ steers about 90% of the tail at 0.3 V differential, most of the 18 fF per input
xmpair_n limit_p inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmpair_p
xrload_p vdd limit_p vss sky130_fd_pr__res_high_po w=0.69 l=4.5 $ 2.65 kohm, 0.7 to 1.2 V of swing per side over the corners
xrload_n vdd limit_n vss sky130_fd_pr__res_high_po w=0.69 l=4.5 $ matched to xrload_p

* AC COUPLING
* The gates are biased from a replica inverter, not by a resistor around each
* inverter. Feedback around the inverter centres the mean of its clipped
* output rather than its crossing, which costs about 4% of duty cycle at ss_cold.
* The top plate is on the gate, so that the bottom plate's share to the substrate
* loads the driven drain instead of the gate node.
xcouple_p gate_p limit_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 210 fF, four times the gate node with its wiring as drawn
xcouple_n gate_n limit_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xcouple_p
xrtrip_p trip gate_p vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, 21 ns with the coupling cap
xrtrip_n trip gate_n vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matched to xrtrip_p
xmtrip_n trip trip vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the inverter unit, so the trip point tracks the first inverters
xmtrip_p trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the inverter unit

* INVERTER PATHS
* The pair has common-mode ripple at twice the clock frequency, which moves the
* crossings of both paths the same way. It cancels at the output, where the
* inverted p path meets the n path. Every inverter before the output is built
* from the replica unit, because a different width lands in another model bin
* with another trip point. The unit is twice as wide as speed needs, since its
* mismatch sets most of the duty-cycle spread at ss_cold.
* The drawn wiring adds 11 to 13 fF to each inverter node. Near its trip point
* the first inverter then charges its output slowly, so that its mismatch moves
* the output edges at ss_cold. The first inverter has three units and the second
* one, which lightens the first one's load. With 18 fF of wiring and two units in
* each inverter, an edge moved by up to 150 ps at ss_cold. Two units in the first
* inverter with the shorter wiring left one full-mode sample of the whole IP at
* 43.7% (signoff/attempts/buffer_duty_4.md).
xminv1_pn1 inv1_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three units
xminv1_pn2 inv1_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit
xminv1_pn3 inv1_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ third unit
xminv1_pp1 inv1_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ three units
xminv1_pp2 inv1_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second unit
xminv1_pp3 inv1_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ third unit
xminv2_pn inv2_p inv1_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, a light load on inv1_p
xminv2_pp inv2_p inv1_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit
xminv3_pn inv3_p inv2_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmout_nn, so inv2_p and inv2_n carry equal loads
xminv3_pp inv3_p inv2_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmout_np
xminv1_nn1 inv1_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xminv1_pn1
xminv1_nn2 inv1_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xminv1_pn2
xminv1_nn3 inv1_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xminv1_pn3
xminv1_np1 inv1_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xminv1_pp1
xminv1_np2 inv1_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xminv1_pp2
xminv1_np3 inv1_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xminv1_pp3
xminv2_nn inv2_n inv1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xminv2_pn
xminv2_np inv2_n inv1_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xminv2_pp

* OUTPUT
* Two halves with shorted drains average the p and n edges into 50 fF
xmout_pn clk inv3_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the 50 fF drive
xmout_pp clk inv3_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ratio 3 centres the duty cycle between ss_cold and ss_hot
xmout_nn clk inv2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmout_pn
xmout_np clk inv2_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xmout_pp

* CORE-OFF DETECTOR
* With the core off both drains sit at vdd, while a running core holds their
* common mode at vdd - 0.2 V or lower. Above about vdd - 0.1 V the detector pulls
* gate_p low and gate_n high, which holds clk low. A static offset in the signal
* path would do the same at the cost of duty cycle at small swing.
xrsense_p inp sense vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, no load on the drains
xrsense_n inn sense vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matched to xrsense_p, so the differential signal cancels
xrsense_b sense vss vss sky130_fd_pr__res_high_po w=0.35 l=75 $ takes the common mode to 0.6 of its value
xrreference_t vdd reference vss sky130_fd_pr__res_high_po w=0.35 l=76 $ trip at vdd - 0.094 to vdd - 0.115 V over the corners
xrreference_b reference vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same width as the sense divider, so the ratios track
xmdetect_s run sense detect_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset of a few mV against 0.1 V of margin
xmdetect_r detect_mirror reference detect_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmdetect_s
xmdetect_t detect_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 7 uA at tt
xmdetect_md detect_mirror detect_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for gain
xmdetect_mo run detect_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmdetect_md
xmidle_n idle run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmidle_p idle run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xmforce_p gate_p idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only has to beat xrtrip_p
xmforce_n gate_n run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only has to beat xrtrip_n
.ends clock_buffer
