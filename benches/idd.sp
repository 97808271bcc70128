Bobreso supply current at rest in both modes
.param vdd=1.8
.include resonator.spice
.include ../cells/bobreso.spice
.include fixture.spice

* No kick is given, so both oscillators stay at their operating point.
xfull oscillator full=1 supply={vdd}
xecon oscillator full=0 supply={vdd}

.save i(v.xfull.vsupply) i(v.xecon.vsupply)

.control
set num_threads=1
op

* The current is read from a transient, because a failed operating point would pass for one
* without a word.
tran 10p 4n
let supply_full_a = 1
let supply_econ_a = 1
meas tran supply_full_a avg i(v.xfull.vsupply) from=2n to=4n
meas tran supply_econ_a avg i(v.xecon.vsupply) from=2n to=4n

* FIGURES
* Supply currents read negative, so a failed measurement keeps its preset of +1 A and is caught.
if supply_full_a < 0 and supply_econ_a < 0
  let shown = -1000 * supply_full_a
  echo "rest_full_ma = $&shown"
  let shown = -1000 * supply_econ_a
  echo "rest_econ_ma = $&shown"
else
  echo "error: a supply current measurement failed, so no figure is printed"
end
.endc
.end
