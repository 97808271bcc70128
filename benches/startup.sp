Bobreso start-up from a 100 uV differential kick in economy mode
.param vdd=1.8
.include resonator.spice
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

* ECONOMY OSCILLATOR WITH ITS DRAINS REACHABLE
* Bobreso is composed here as in its own cell, because the kick must reach the drains.
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
iref vdd iref 20u
rref vdd iref 5meg
rfull full 0 1k
rcode2 cl2 0 1k
rcode1 cl1 0 1k
rcode0 cl0 0 1k
xcore vdd 0 iref full cl2 cl1 cl0 dp dn dn dp xa xb osc_core
xbuffer vdd 0 dp dn clk clock_buffer
xwires dp dn xa xb clk 0 wire_loads
xfbar xa xb 0 fbar_package
cload clk 0 50f

* KICK
* 0.3 uA between the drains steps them apart by about 100 uV through the economy load
ikick dp dn pwl(0 0 1n 0 1.01n 0.3u)

.save v(dp) v(dn) v(xa) v(xb)

* At ss_hot, 20 ps moved the growth by 0.04% against 5 ps (make warp-startup)
.param max_step=20e-12
.csparam max_step={max_step}

.control
set filetype=binary
op
echo "xa_dc_v = $&v(xa)"
echo "xb_dc_v = $&v(xb)"
tran 5p 580n 0 $&const.max_step
write startup.raw
.endc
.end
