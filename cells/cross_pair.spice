.subckt cross_pair vdd vss full dp dn gp gn sp sn
* PAIR
* 400 um at minimum length gave the most economy gain per drain and source capacitance of 250 to
* 600 um. The low-threshold device lifts the sources about 85 mV at ss, -40 C, which the full-mode
* tail needs at the bottom of the swing.
xm_p dp gp sp vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80 ad=58 as=59.45 pd=23.2 ps=33.78
xm_n dn gn sn vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80 ad=58 as=59.45 pd=23.2 ps=33.78

* FULL-MODE LOAD
* four 350 ohm strips in parallel plus the mode switch, about 90 ohm at tt and a drop of 0.35 V
* at 3.9 mA. Full mode is held down by degeneration at hot, so its gain comes from the load
* rather than the current.
xrl_p1 dp load_p vss sky130_fd_pr__res_high_po w=5.73 l=4.95
xrl_p2 dp load_p vss sky130_fd_pr__res_high_po w=5.73 l=4.95
xrl_p3 dp load_p vss sky130_fd_pr__res_high_po w=5.73 l=4.95
xrl_p4 dp load_p vss sky130_fd_pr__res_high_po w=5.73 l=4.95
xrl_n1 dn load_n vss sky130_fd_pr__res_high_po w=5.73 l=4.95
xrl_n2 dn load_n vss sky130_fd_pr__res_high_po w=5.73 l=4.95
xrl_n3 dn load_n vss sky130_fd_pr__res_high_po w=5.73 l=4.95
xrl_n4 dn load_n vss sky130_fd_pr__res_high_po w=5.73 l=4.95

* ECONOMY SEGMENT
* two 130 ohm strips in parallel add RL_e, shorted by the pfet in full mode, about 155 ohm in all
xrle_p1 load_p vdd vss sky130_fd_pr__res_high_po w=5.73 l=1.04
xrle_p2 load_p vdd vss sky130_fd_pr__res_high_po w=5.73 l=1.04
xrle_n1 load_n vdd vss sky130_fd_pr__res_high_po w=5.73 l=1.04
xrle_n2 load_n vdd vss sky130_fd_pr__res_high_po w=5.73 l=1.04
* 600 um keeps the switch near 4 ohm at ss, 1.62 V; its drain sits behind RL, away from the pair's drain
xsw_p load_p full_b vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=87 as=90 pd=17.4 ps=37.4
xsw_n load_n full_b vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=87 as=90 pd=17.4 ps=37.4

* MODE INVERTER
xinv_p full_b full vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_n full_b full vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cross_pair
