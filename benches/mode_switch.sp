Bobreso switched from economy to full mode and back while running
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice

* ECONOMY OSCILLATOR, FULL PIN RAISED AT 400 NS AND DROPPED AT 1200 NS
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
iref vdd iref 20u
rref vdd iref 5meg
vfull full_drive 0 pwl(0 0 400n 0 401n {vdd} 1200n {vdd} 1201n 0)
rfull full_drive full 1k
rcode2 cl2 0 1k
rcode1 cl1 0 1k
rcode0 cl0 0 1k
xdut vdd 0 iref full cl2 cl1 cl0 xa xb clk bobreso
xwires xdut.dp xdut.dn xa xb clk 0 wire_loads
* a kick near the economy swing, so the economy envelope is settled before the switch
xfbar xa xb 0 fbar_package kick=18m
cload clk 0 50f

.save v(xdut.dp) v(xdut.dn) v(xdut.xcore.source_p) i(vsupply) v(clk)

.control
set num_threads=1
set filetype=binary
op
* Not a frequency run, so the step is 20 ps
tran 20p 1600n 0 20p
write mode_switch.raw v(clk)
let drains = v(xdut.dp) - v(xdut.dn)
foreach name economy_swing full_swing economy_swing_after source_min_economy source_min_full
  let $name = -1
end
meas tran economy_swing max drains from=300n to=400n
meas tran full_swing max drains from=1100n to=1200n
meas tran economy_swing_after max drains from=1500n to=1600n
meas tran source_min_economy min v(xdut.xcore.source_p) from=300n to=400n
meas tran source_min_full min v(xdut.xcore.source_p) from=400n to=1200n
if economy_swing < 0 or full_swing < 0 or economy_swing_after < 0 or source_min_full < 0
  echo "error: a measurement failed"
else
  echo "economy_swing_v = $&economy_swing"
  echo "full_swing_v = $&full_swing"
  echo "economy_swing_after_v = $&economy_swing_after"
  echo "source_min_economy_v = $&source_min_economy"
  echo "source_min_full_v = $&source_min_full"
end
.endc
.end
