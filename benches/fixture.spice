.subckt oscillator full=0 supply=1.8
vsupply supply_source 0 {supply}
rsupply supply_source vdd 0.5
* 20 uA reference with 5 Mohm of output resistance
iref vdd iref 20u
rref vdd iref 5meg
* the mode strap settles within the first nanosecond, a real edge after the operating point
vfull full_drive 0 pwl(0 0 1n {full*supply})
rfull full_drive full 1k
* default C_L code 0
rcode2 cl2 0 1k
rcode1 cl1 0 1k
rcode0 cl0 0 1k
xdut vdd 0 iref full cl2 cl1 cl0 xa xb clk bobreso
* The kick puts about 50 V on Cm in full mode and 8 V in economy, below the settled motional
* amplitude, so the timed window must show an envelope that has grown and stopped growing.
xfbar xa xb 0 fbar_package kick={full > 0.5 ? 115m : 18m}
cload clk 0 50f
.ends oscillator
