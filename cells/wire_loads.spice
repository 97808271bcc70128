.subckt wire_loads dp dn xa xb clk vss
* gate crossing and the run to the buffer outside the drawn core, about 70 um of met3
cwire_dp dp vss 15f
cwire_dn dn vss 15f
* pad routing, about 100 um of met4
cwire_xa xa vss 20f
cwire_xb xb vss 20f
* output to the block edge
cwire_clk clk vss 10f
.ends wire_loads
