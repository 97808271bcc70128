.subckt gm_bias vdd vss iref full reference

* INPUT
* Every current of the block is copied from this device, so an open iref pin leaves it dead
xmin iref iref vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32

* FLAT PART: IREF COPIED 0.63:1 IN FULL MODE, ABOUT 1:6 IN ECONOMY
* The full-mode copy leaves room for the supply share below, so the sum stays near iref at tt
xmcopy_f switched_f iref vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=2 nf=2 ad=1.102 as=2.204 pd=8.76 ps=17.52
xmsw_f copy_f full switched_f vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The economy copy is the flat part of the economy reference; the two shares below carry the rest
xmcopy_h switched_h iref vss vss sky130_fd_pr__nfet_01v8 w=2.02 l=2 nf=1 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
xmsw_h copy_f full_b switched_h vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpf_d copy_f copy_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpf_o reference copy_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ECONOMY MODE: PTAT CORE
* About 14 of the 20 uA of economy reference at tt come from here, 2.2 times the core's 6.4 uA;
* the flat copy gives about 3.4 uA and the headroom share below the rest (bias_startup at tt).
* A larger share lifts the cascode gate with the current and takes the economy tail out of
* saturation at ss, 125 C.
* The wide device runs at a sixteenth of the density of xma, so the resistor carries the
* difference of their gate voltages, about n kT/q ln 16 less the log of the current ratio.
xmcopy_a copy_a iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpa_d copy_a copy_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_o gate_a copy_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma gate_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32
xmc ptat gate_a degenerated vss sky130_fd_pr__nfet_01v8 w=480 l=1 nf=32 ad=69.6 as=71.05 pd=499.3 ps=518.86
* Four segments as drawn, because each head adds to the 12 um strip
xrptat1 degenerated ptat_1 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrptat2 ptat_1 ptat_2 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrptat3 ptat_2 ptat_3 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrptat4 ptat_3 source_e vss sky130_fd_pr__res_high_po w=0.35 l=3
xmsw_e source_e full_b enabled vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=11.16
* With iref open the wide device still leaks about 20 nA at 125 C, which the tail would multiply
* by 200, so its path is also opened by the pin itself.
xmen enabled iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
xmpe_d ptat ptat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpe_o reference ptat vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=2 nf=2 ad=1.276 as=2.552 pd=9.38 ps=18.76
* Pulls the mirror off at once in full mode, which the core's own current would take tens of ns to do
xmpe_off ptat full_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ECONOMY MODE: SHARE THAT FOLLOWS THE PAIR'S HEADROOM
* The PTAT core follows 1/R, so it gives least where the economy load's drain pole is slowest:
* res high at 125 C, worst at ff. This share rises there. Half of iref on a res_high_po sets
* level about 0.95 V at tt; an lvt follower, the pair's own flavour, puts level less its gate
* voltage across a second res_high_po. That rises with R, since the ratio of the two holds while
* the gate voltage does not, and with temperature and at ff, where the gate voltage falls. A
* low-Vt gate voltage that falls is also what leaves the economy tail its headroom, so the share
* grows only where there is room for it.
xmps_a level copy_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* About 95 kohm in ten segments as drawn
xrlevel1 level level_1 vss sky130_fd_pr__res_high_po w=0.35 l=8.63
xrlevel2 level_1 level_2 vss sky130_fd_pr__res_high_po w=0.35 l=8.63
xrlevel3 level_2 level_3 vss sky130_fd_pr__res_high_po w=0.35 l=8.63
xrlevel4 level_3 level_4 vss sky130_fd_pr__res_high_po w=0.35 l=8.63
xrlevel5 level_4 level_5 vss sky130_fd_pr__res_high_po w=0.35 l=8.63
xrlevel6 level_5 level_6 vss sky130_fd_pr__res_high_po w=0.35 l=8.63
xrlevel7 level_6 level_7 vss sky130_fd_pr__res_high_po w=0.35 l=8.63
xrlevel8 level_7 level_8 vss sky130_fd_pr__res_high_po w=0.35 l=8.63
xrlevel9 level_8 level_9 vss sky130_fd_pr__res_high_po w=0.35 l=8.63
xrlevel10 level_9 vss vss sky130_fd_pr__res_high_po w=0.35 l=8.63
* Short and wide, so that its gate voltage is near threshold at the few uA it carries
xmx hot level hot_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* About 59 kohm in six segments as drawn sets about 4 uA at tt
xrhot1 hot_s hot_1 vss sky130_fd_pr__res_high_po w=0.35 l=8.86
xrhot2 hot_1 hot_2 vss sky130_fd_pr__res_high_po w=0.35 l=8.86
xrhot3 hot_2 hot_3 vss sky130_fd_pr__res_high_po w=0.35 l=8.86
xrhot4 hot_3 hot_4 vss sky130_fd_pr__res_high_po w=0.35 l=8.86
xrhot5 hot_4 hot_5 vss sky130_fd_pr__res_high_po w=0.35 l=8.86
xrhot6 hot_5 hot_e vss sky130_fd_pr__res_high_po w=0.35 l=8.86
* Opens in full mode; its return shares xmen, so an open iref opens this path as well
xmsw_x hot_e full_b enabled vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L 0.5 mirror at 0.6:1, short enough that the diode does not starve the follower at ss, 1.62 V
xmph_d hot hot vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmph_o reference hot vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* Pulls the mirror off at once in full mode
xmph_off hot full_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FULL MODE: SHARE FROM THE SUPPLY
* A res_high_po from vdd into the reference carries about two fifths of the full-mode reference
* at tt. It falls with res high and at 1.62 V, which holds the drop and swing on the full-mode
* load, and with them the tail sources, at ss, 125 C with res high. At ss_hot (res low, 1.62 V)
* the two effects cancel. xmpr_en opens it with the pin, beside the clamp.
xmpr_on fed_r full_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr_en fed_ra shut fed_r vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Ten segments as drawn, because each head adds about 0.7 kohm, 7% of the share in all
xrfull1 fed_ra fed_1 vss sky130_fd_pr__res_high_po w=0.35 l=9.6
xrfull2 fed_1 fed_2 vss sky130_fd_pr__res_high_po w=0.35 l=9.6
xrfull3 fed_2 fed_3 vss sky130_fd_pr__res_high_po w=0.35 l=9.6
xrfull4 fed_3 fed_4 vss sky130_fd_pr__res_high_po w=0.35 l=9.6
xrfull5 fed_4 fed_5 vss sky130_fd_pr__res_high_po w=0.35 l=9.6
xrfull6 fed_5 fed_6 vss sky130_fd_pr__res_high_po w=0.35 l=9.6
xrfull7 fed_6 fed_7 vss sky130_fd_pr__res_high_po w=0.35 l=9.6
xrfull8 fed_7 fed_8 vss sky130_fd_pr__res_high_po w=0.35 l=9.6
xrfull9 fed_8 fed_9 vss sky130_fd_pr__res_high_po w=0.35 l=9.6
xrfull10 fed_9 reference vss sky130_fd_pr__res_high_po w=0.35 l=9.6

* OPEN-PIN CLAMP
* Junction leakage of the PTAT core reaches the reference at 125 C even with iref open, and the
* tail multiplies it by about 200. A pin left low turns on the clamp, and any current on the
* pin turns it off. The long pull-up, diode-connected so that it needs no bias, costs about 1 uA.
xmsense_p absent absent vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsense_n absent iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclamp reference absent vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Two inverters take absent to the rails before it gates the supply share. absent sits a pfet
* threshold below vdd with the pin open, and a short pfet gated from it mirrored the sense
* device's leakage: at ff, 125 C the share put 1.25 uA into the reference halfway up a 200 us ramp.
xmlevel_n present absent vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlevel_p present absent vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmshut_n shut present vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmshut_p shut present vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MODE INVERTER
xinv_p full_b full vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n full_b full vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends gm_bias
