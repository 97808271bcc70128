.subckt tail_mirror vdd vss iref full tail_p tail_n

* REFERENCE BRANCH
* About 12 kohm in four segments as drawn lifts the copy cascode gate about 0.25 V above vbn
xrbias1 iref bias_1 vss sky130_fd_pr__res_high_po w=0.35 l=2.75
xrbias2 bias_1 bias_2 vss sky130_fd_pr__res_high_po w=0.35 l=2.75
xrbias3 bias_2 bias_3 vss sky130_fd_pr__res_high_po w=0.35 l=2.75
xrbias4 bias_3 vbn vss sky130_fd_pr__res_high_po w=0.35 l=2.75
* Three 5 um fingers at L 0.3, the unit of every mirror device, near 1.3 uA/um for a vdsat of
* 0.06 to 0.09 V
xmref xref vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* One finger of the output cascode, so that it shifts with them over process and temperature.
* At 20 uA it runs at a third of their density, which keeps xref 60 to 90 mV above the output
* mirror drains.
xmcref vbn vcas xref vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CASCODE BIAS
* The copy cascode is gated from the pin rather than vcas, so that the loop through vcas cannot
* rest at zero current while the reference is present.
* Nine fingers give 60 uA, the output cascode density in one 5 um finger of xmd
xmcopy xcopy vbn vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.3 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
* Wide, so that it stays saturated with only 0.25 V above vbn
xmccopy pbias iref xcopy vss sky130_fd_pr__nfet_01v8 w=50 l=0.18 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* 1:1 at L 1 for matching and output resistance
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xmp2 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* One output cascode finger at the output density, so the output mirror drains sit just below vtri
xmd vcas vcas vtri vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Triode device that sets vtri, and with it the output mirror drains. Since the supply share of
* gm_bias keeps the full-mode sources near 0.3 V at ss, the mirror takes the larger part of the
* room, and 6 um keeps both above 25 mV at ss, -40 C and at ss, 125 C with res high.
xmt vtri vcas vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* OUTPUT P
* 358 and 291 fingers against the reference's 3 deliver 2.3 mA in economy at tt and 3.9 mA in full.
* The extra 8% makes up for the reference sitting deeper in saturation than the outputs.
xma_p xa_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1790 l=0.3 nf=358 ad=259.6 as=261 pd=103.8 ps=114.4
xmb_p xb_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1455 l=0.3 nf=291 ad=211 as=212.4 pd=84.4 ps=95
* About 12 uA/um at L 0.18, the least width that keeps vdsat below 0.16 V at ss, 125 C, because
* this drain loads the source node. L 0.18 rather than 0.15 gives the cascode enough gain that
* less of the mirror drain capacitance shows through at 606 MHz. Perimeters leave out the gate
* edges, as the models count them.
xmca_p tail_p vcas xa_p vss sky130_fd_pr__nfet_01v8 w=190 l=0.18 nf=38 ad=27.55 as=29 pd=11.02 ps=21.6
xmcb_p tail_p vcasb xb_p vss sky130_fd_pr__nfet_01v8 w=155 l=0.18 nf=31 ad=22.48 as=23.34 pd=8.99 ps=19.57

* OUTPUT N
* Own instances, so that each output draws its own mismatch
xma_n xa_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1790 l=0.3 nf=358 ad=259.6 as=261 pd=103.8 ps=114.4
xmb_n xb_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1455 l=0.3 nf=291 ad=211 as=212.4 pd=84.4 ps=95
xmca_n tail_n vcas xa_n vss sky130_fd_pr__nfet_01v8 w=190 l=0.18 nf=38 ad=27.55 as=29 pd=11.02 ps=21.6
xmcb_n tail_n vcasb xb_n vss sky130_fd_pr__nfet_01v8 w=155 l=0.18 nf=31 ad=22.48 as=23.34 pd=8.99 ps=19.57

* MODE SWITCH
* Minimum devices, since they drive only gates
xinvp full_b full vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn full_b full vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Transmission gate, because vcas near 1 V is too close to vdd - vt at 1.62 V for an nfet alone.
* At ss, -40 C both halves conduct weakly, and at 1 um the swing coupled through the cascode's
* Cgd pumped vcasb 150 mV low, so both halves are 10 um wide.
xswn vcasb full vcas vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xswp vcasb full_b vcas vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
* Holds the full-only cascodes off in economy mode
xmoff vcasb full_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tail_mirror
