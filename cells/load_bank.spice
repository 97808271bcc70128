.subckt load_bank vdd vss full cl2 cl1 cl0 dp dn
* BASE
* 1.29 pF with the drain parasitics and wiring of the drawn core holds the spurious mode at code 0,
* where the cold economy current is lowest; each fF more slows the economy start-up with res high
xbase_p dp vss sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xbase_n dn vss sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2

* BINARY STEPS
* 6.25, 12.5 and 25 fF a drain. Each step lowers the economy gain through the drain pole, so the
* whole range is held to 44 fF. Switches scale with the capacitor, the smallest at the least width.
xstep0_p dp bottom0_p vss select0 vdd switched_cap w=1.715 switch_width=0.42
xstep0_n dn bottom0_n vss select0 vdd switched_cap w=1.715 switch_width=0.42
xstep1_p dp bottom1_p vss select1 vdd switched_cap w=2.447 switch_width=0.75
xstep1_n dn bottom1_n vss select1 vdd switched_cap w=2.447 switch_width=0.75
xstep2_p dp bottom2_p vss select2 vdd switched_cap w=3.483 switch_width=1.5
xstep2_n dn bottom2_n vss select2 vdd switched_cap w=3.483 switch_width=1.5

* FULL-MODE SECTION
* 210 fF a drain, switched in by the mode pin, holds the spurious mode at the full-mode gm
xfull_p dp bottomf_p vss select_full vdd switched_cap w=10.14 switch_width=13
xfull_n dn bottomf_n vss select_full vdd switched_cap w=10.14 switch_width=13

* PIN BUFFERS
xbuffer0 vdd vss cl0 select0 pin_buffer
xbuffer1 vdd vss cl1 select1 pin_buffer
xbuffer2 vdd vss cl2 select2 pin_buffer
xbufferf vdd vss full select_full pin_buffer
.ends load_bank

.subckt switched_cap top bottom vss select vdd w=4.85 switch_width=3
* capm plate on the drain, so the met3 plate's substrate capacitance sits on the switched node
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
* 3 um for each 50 fF keeps the on-resistance near 150 ohm, a Q near 30 at 606 MHz
xswitch bottom select vss vss sky130_fd_pr__nfet_01v8 w={switch_width} l=0.15 ad={switch_width*0.29} as={switch_width*0.29} pd={2*switch_width+0.58} ps={2*switch_width+0.58}
* weak pull-up gives the bottom plate a DC level while the switch is off
xkeeper bottom select vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends switched_cap

.subckt pin_buffer vdd vss in out
xinverter1_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinverter1_n middle in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinverter2_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinverter2_n out middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pin_buffer
