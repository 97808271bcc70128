.subckt wire_loads dp dn xa xb clk vss
* Gate crossing and the run to the buffer. The drawn macro adds 7.5 fF to ground on dp and 5.0 fF
* on dn, and 4.8 fF between them, which counts twice for the differential swing, so dp carries
* 17.1 fF and is raised to 18 fF (doc/extraction.rst).
cwire_dp dp vss 18f
cwire_dn dn vss 15f
* pad routing; xb runs round the buffer to the east edge and draws 21.0 fF, so it is raised
cwire_xa xa vss 20f
cwire_xb xb vss 22f
* output to the block edge
cwire_clk clk vss 10f
.ends wire_loads
