.subckt wire_loads dp dn xa xb clk vss
* drains to the bank, the buffer and the opposite gate, about 150 um of met2 and met3
cwire_dp dp vss 30f
cwire_dn dn vss 30f
* pad routing, about 100 um of met4
cwire_xa xa vss 20f
cwire_xb xb vss 20f
* output to the block edge
cwire_clk clk vss 10f
.ends wire_loads
