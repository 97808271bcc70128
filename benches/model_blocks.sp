Pair with its bias and tail mirror, both modes
* Fields in double angle brackets are filled in by bobreso/model.py: the kit header and the project root.
.include "<<header>>"
.include "<<root>>/benches/pair_with_tail.spice"

xecon dp_econ dn_econ gp_econ gn_econ sp_econ sn_econ pair_with_tail full=0
xfull dp_full dn_full gp_full gn_full sp_full sn_full pair_with_tail full=1

.control
set num_threads=1
op
let value = @m.xecon.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_econ = $&value"
let value = @m.xecon.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "gds_econ = $&value"
let value = @m.xecon.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt[id]
echo "i_tail_econ = $&value"
let value = @m.xfull.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_full = $&value"
let value = @m.xfull.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "gds_full = $&value"
let value = @m.xfull.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt[id]
echo "i_tail_full = $&value"
.endc
.end
