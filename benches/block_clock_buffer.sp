Clock buffer block testbench
.param vdd=1.8
.include ../cells/clock_buffer.spice

* DRAIN MODEL
* Each source is scaled up so that the drain itself reaches the stated
* amplitude behind the load resistance and the drain capacitance.
.param freq=606.4e6 cdrain=1.75p twopi=6.283185307
.param rload_full=65 drop_large=0.45 amplitude_large=0.6
.param rload_economy=200 drop_small=0.2 amplitude_small=0.15
.param drive_large={amplitude_large*sqrt(1+pwr(twopi*freq*rload_full*cdrain,2))}
.param drive_small={amplitude_small*sqrt(1+pwr(twopi*freq*rload_economy*cdrain,2))}
.csparam vmid={vdd/2}

vsupply vdd 0 {vdd}

* LARGE SWING, FULL-MODE LOAD
vsupply_large vdd vdd_large 0
vsource_large_p source_large_p 0 sin({vdd-drop_large} {drive_large} {freq} 0 0 0)
vsource_large_n source_large_n 0 sin({vdd-drop_large} {drive_large} {freq} 0 0 180)
rsource_large_p source_large_p drain_large_p {rload_full}
rsource_large_n source_large_n drain_large_n {rload_full}
cdrain_large_p drain_large_p 0 {cdrain}
cdrain_large_n drain_large_n 0 {cdrain}
xlarge vdd_large 0 drain_large_p drain_large_n clk_large clock_buffer
cload_large clk_large 0 50f

* SMALL SWING, ECONOMY LOAD
* The 0 V probes carry the pin current for the input capacitance.
vsupply_small vdd vdd_small 0
vsource_small_p source_small_p 0 dc {vdd-drop_small} ac 1 0 sin({vdd-drop_small} {drive_small} {freq} 0 0 0)
vsource_small_n source_small_n 0 dc {vdd-drop_small} ac 1 180 sin({vdd-drop_small} {drive_small} {freq} 0 0 180)
rsource_small_p source_small_p drain_small_p {rload_economy}
rsource_small_n source_small_n drain_small_n {rload_economy}
cdrain_small_p drain_small_p 0 {cdrain}
cdrain_small_n drain_small_n 0 {cdrain}
vprobe_p drain_small_p pin_small_p 0
vprobe_n drain_small_n pin_small_n 0
xsmall vdd_small 0 pin_small_p pin_small_n clk_small clock_buffer
cload_small clk_small 0 50f

* CORE OFF
vsupply_idle vdd vdd_idle 0
ridle_p vdd drain_idle_p {rload_full}
ridle_n vdd drain_idle_n {rload_full}
cdrain_idle_p drain_idle_p 0 {cdrain}
cdrain_idle_n drain_idle_n 0 {cdrain}
xidle vdd_idle 0 drain_idle_p drain_idle_n clk_idle clock_buffer
cload_idle clk_idle 0 50f

.tran 5p 40n 0 5p

.control
set num_threads=1
run

* DUTY, DELAY AND CURRENT
* Every measurement is preset to -1, so one that fails is caught below.
set failed = 0
let input_large = v(drain_large_p) - v(drain_large_n)
let input_small = v(drain_small_p) - v(drain_small_n)
foreach name r1_large r10_large r11_large f1_large f10_large in_rise_large in_fall_large out_rise_large out_fall_large supply_large r1_small r10_small r11_small f1_small f10_small in_rise_small in_fall_small out_rise_small out_fall_small supply_small clk_idle_end
  let $name = -1
end

meas tran r1_large when v(clk_large)=$&vmid rise=1 td=20n
meas tran r10_large when v(clk_large)=$&vmid rise=10 td=20n
meas tran r11_large when v(clk_large)=$&vmid rise=11 td=20n
meas tran f1_large when v(clk_large)=$&vmid fall=1 td=$&r1_large
meas tran f10_large when v(clk_large)=$&vmid fall=10 td=$&r1_large
meas tran in_rise_large when input_large=0 rise=1 td=20n
meas tran in_fall_large when input_large=0 fall=1 td=20n
meas tran out_rise_large when v(clk_large)=$&vmid rise=1 td=$&in_rise_large
meas tran out_fall_large when v(clk_large)=$&vmid fall=1 td=$&in_fall_large
meas tran supply_large avg i(vsupply_large) from=$&r1_large to=$&r11_large

meas tran r1_small when v(clk_small)=$&vmid rise=1 td=20n
meas tran r10_small when v(clk_small)=$&vmid rise=10 td=20n
meas tran r11_small when v(clk_small)=$&vmid rise=11 td=20n
meas tran f1_small when v(clk_small)=$&vmid fall=1 td=$&r1_small
meas tran f10_small when v(clk_small)=$&vmid fall=10 td=$&r1_small
meas tran in_rise_small when input_small=0 rise=1 td=20n
meas tran in_fall_small when input_small=0 fall=1 td=20n
meas tran out_rise_small when v(clk_small)=$&vmid rise=1 td=$&in_rise_small
meas tran out_fall_small when v(clk_small)=$&vmid fall=1 td=$&in_fall_small
meas tran supply_small avg i(vsupply_small) from=$&r1_small to=$&r11_small

meas tran clk_idle_end find v(clk_idle) at=39n

foreach name r1_large r10_large r11_large f1_large f10_large in_rise_large in_fall_large out_rise_large out_fall_large supply_large r1_small r10_small r11_small f1_small f10_small in_rise_small in_fall_small out_rise_small out_fall_small supply_small
  if $name < 0
    echo "error: measurement $name failed"
    set failed = 1
  end
end
if clk_idle_end < -0.5
  echo "error: measurement clk_idle_end failed"
  set failed = 1
end

* FIGURES
* High time is averaged over the first and tenth cycle after 20 ns.
let duty_large = 50*((f1_large - r1_large) + (f10_large - r10_large))/((r11_large - r1_large)/10)
let duty_small = 50*((f1_small - r1_small) + (f10_small - r10_small))/((r11_small - r1_small)/10)
let delay_large = 0.5e12*((out_rise_large - in_rise_large) + (out_fall_large - in_fall_large))
let delay_small = 0.5e12*((out_rise_small - in_rise_small) + (out_fall_small - in_fall_small))
let idd = 1e3*supply_large
if supply_small > supply_large
  let idd = 1e3*supply_small
end
let delay = delay_large
if delay_small > delay_large
  let delay = delay_small
end
set duty_large_text = "$&duty_large"
set duty_small_text = "$&duty_small"
set idd_text = "$&idd"
set delay_text = "$&delay"
set idle_text = "$&clk_idle_end"

* INPUT CAPACITANCE
* Differential drive at the drain level, the way the oscillator drives it.
ac lin 1 606.4meg 606.4meg
let cin_p = 1e15*imag(i(vprobe_p)/v(pin_small_p))/(2*pi*frequency)
let cin_n = 1e15*imag(i(vprobe_n)/v(pin_small_n))/(2*pi*frequency)
let cin = cin_p
if cin_n > cin_p
  let cin = cin_n
end

if $failed
  echo "error: no figure is printed"
else
  echo "duty_large_pct = $duty_large_text"
  echo "duty_small_pct = $duty_small_text"
  echo "idd_ma = $idd_text"
  echo "delay_ps = $delay_text"
  echo "idle_clk_v = $idle_text"
  echo "cin_ff = $&cin"
end
.endc
.end
