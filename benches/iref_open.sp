Bobreso with the iref pin open, then connected
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice

* IREF OPEN FOR 1 US
* The pin has no pull-up, so until the source steps to 20 uA it floats.
.subckt open_reference full=0
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
iref vdd iref pwl(0 0 1u 0 1.01u 20u)
vfull full_drive 0 {full*vdd}
rfull full_drive full 1k
rcode2 cl2 0 1k
rcode1 cl1 0 1k
rcode0 cl0 0 1k
xdut vdd 0 iref full cl2 cl1 cl0 xa xb clk bobreso
xwires xdut.dp xdut.dn xa xb clk 0 wire_loads
xfbar xa xb 0 fbar_package
cload clk 0 50f
.ends open_reference

xecon open_reference full=0
xfull open_reference full=1

.save v(xecon.clk) v(xfull.clk) i(v.xecon.vsupply) i(v.xfull.vsupply) v(xecon.iref) v(xfull.iref)

.control
set num_threads=1
set filetype=binary
op
tran 50p 2u 0 50p
foreach mode econ full
  let supply = -i(v.x{$mode}.vsupply)
  let open_ma = -1
  let peak_ma = -1
  let connected_ma = -1
  let clk_open = -1
  meas tran open_ma avg supply from=0.8u to=1u
  meas tran peak_ma max supply from=0 to=1u
  meas tran connected_ma avg supply from=1.8u to=2u
  meas tran clk_open find v(x{$mode}.clk) at=1u
  if open_ma < 0 or peak_ma < 0 or connected_ma < 0 or clk_open < -0.5
    echo "error: a measurement of $mode failed"
  else
    let open_ma = 1e3*open_ma
    let peak_ma = 1e3*peak_ma
    let connected_ma = 1e3*connected_ma
    echo "supply_open_{$mode}_ma = $&open_ma"
    echo "supply_peak_open_{$mode}_ma = $&peak_ma"
    echo "supply_connected_{$mode}_ma = $&connected_ma"
    echo "clk_open_{$mode}_v = $&clk_open"
  end
end
.endc
.end
