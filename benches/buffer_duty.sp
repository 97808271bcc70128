Clock buffer duty cycle at the economy drain swing
.param vdd=1.8
.include ../cells/clock_buffer.spice

* DRAIN MODEL
* The economy-swing instance of block_clock_buffer.sp, with its drain model. Each source is
* scaled up so that the drain itself reaches the stated amplitude behind the load resistance
* and the drain capacitance.
.param freq=606.4e6 cdrain=1.75p twopi=6.283185307
.param rload_economy=200 drop_small=0.2 amplitude_small=0.15
.param drive_small={amplitude_small*sqrt(1+pwr(twopi*freq*rload_economy*cdrain,2))}
.csparam vmid={vdd/2}

* The duty cycle is read at interpolated edges, so it takes 20 ps. At ss_cold that moved it by
* 0.04 points against 5 ps (make warp-block_clock_buffer CORNER=ss_cold), where the nearest
* sample keeps 1.9 points to its limit, and it halves the run's CPU time.
.param max_step=20e-12
.csparam max_step={max_step}

vsupply vdd 0 {vdd}
vsource_p source_p 0 sin({vdd-drop_small} {drive_small} {freq} 0 0 0)
vsource_n source_n 0 sin({vdd-drop_small} {drive_small} {freq} 0 0 180)
rsource_p source_p drain_p {rload_economy}
rsource_n source_n drain_n {rload_economy}
cdrain_p drain_p 0 {cdrain}
cdrain_n drain_n 0 {cdrain}
xsmall vdd 0 drain_p drain_n clk clock_buffer
cload clk 0 50f

.save v(clk)

.control
set num_threads=1
tran $&max_step 40n 0 $&max_step

* DUTY
* Every measurement is preset to -1, so one that fails is caught below.
set failed = 0
foreach name r1 r10 r11 f1 f10
  let $name = -1
end
meas tran r1 when v(clk)=$&vmid rise=1 td=20n
meas tran r10 when v(clk)=$&vmid rise=10 td=20n
meas tran r11 when v(clk)=$&vmid rise=11 td=20n
meas tran f1 when v(clk)=$&vmid fall=1 td=$&r1
meas tran f10 when v(clk)=$&vmid fall=10 td=$&r1
foreach name r1 r10 r11 f1 f10
  if $name < 0
    echo "error: measurement $name failed"
    set failed = 1
  end
end

* High time is averaged over the first and tenth cycle after 20 ns, as in block_clock_buffer.sp.
let duty_small = 50*((f1 - r1) + (f10 - r10))/((r11 - r1)/10)
if $failed
  echo "error: no figure is printed"
else
  echo "duty_small_pct = $&duty_small"
end
.endc
.end
