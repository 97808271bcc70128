.include cross_pair.spice
.include series_cap.spice
.include load_bank.spice
.include gm_bias.spice
.include tail_mirror.spice

.subckt osc_core vdd vss iref full cl2 cl1 cl0 dp dn gp gn xa xb
xpair vdd vss full dp dn gp gn source_p source_n cross_pair
xseries source_p source_n xa xb vss series_cap
xbank vdd vss full cl2 cl1 cl0 dp dn load_bank
xbias vdd vss iref full reference gm_bias
xtail vdd vss reference full source_p source_n tail_mirror
.ends osc_core
