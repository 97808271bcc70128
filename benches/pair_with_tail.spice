* PAIR WITH ITS BIAS AND TAIL MIRROR
* The schematic pair, gm_bias and tail_mirror, with their supply, reference and mode strap. Each
* gate takes its DC level from the opposite drain, as in the core, so the mirror sets the current
* and the pair its own gate-source voltage.
.include ../cells/cross_pair.spice
.include ../cells/gm_bias.spice
.include ../cells/tail_mirror.spice

.subckt pair_with_tail dp dn gp gn sp sn full=0
vsupply vdd 0 {vdd}
vfull full 0 {full*vdd}
iref vdd iref 20u
rref vdd iref 5meg
xpair vdd 0 full dp dn gp gn sp sn cross_pair
xbias vdd 0 iref full reference gm_bias
xtail vdd 0 reference full sp sn tail_mirror
lbias_p dn gp 1k
lbias_n dp gn 1k
.ends pair_with_tail
