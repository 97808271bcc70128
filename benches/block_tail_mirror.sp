Tail mirror block bench
.param vdd=1.8
.param vsource=0.45
.include ../cells/tail_mirror.spice

* SUPPLY AND SOURCE NODE
vsupply vdd 0 {vdd}
vsource source 0 {vsource}

* FULL MODE
* The reference is 20 uA with 1 Mohm of output resistance, fed from vdd like an on-chip source
iref_full vdd ref_full 20u
rref_full vdd ref_full 1meg
vpin_full ref_full iref_full 0
vdd_full vdd supply_full 0
rmode_full vdd full_full 1k
xfull supply_full 0 iref_full full_full tail_full_p tail_full_n tail_mirror
vac_full_p tail_full_p source dc 0 ac 1
vac_full_n tail_full_n source dc 0 ac 1 180

* ECONOMY MODE
iref_econ vdd ref_econ 20u
rref_econ vdd ref_econ 1meg
vpin_econ ref_econ iref_econ 0
vdd_econ vdd supply_econ 0
rmode_econ 0 full_econ 1k
xecon supply_econ 0 iref_econ full_econ tail_econ_p tail_econ_n tail_mirror
vac_econ_p tail_econ_p source dc 0 ac 1
vac_econ_n tail_econ_n source dc 0 ac 1 180

* NO REFERENCE
* The iref pin is left open, and the tails are held at vdd where drain leakage is highest
vdd_off vdd supply_off 0
rmode_off vdd full_off 1k
xoff supply_off 0 iref_off full_off tail_off_p tail_off_n tail_mirror
voff_p vdd tail_off_p 0
voff_n vdd tail_off_n 0

* START-UP FROM A SUPPLY RAMP
* The reference here has 0.2 V of compliance, like an on-chip pfet source, so that it cannot lift
* the pin above the ramping supply.
vramp ramp 0 pwl(0 0 5u {vdd})
bref_start ramp ref_start i=20u*tanh(max(v(ramp)-v(ref_start), 0)/0.1)
rref_start ramp ref_start 1meg
vdd_start ramp supply_start 0
rmode_start ramp full_start 1k
xstart supply_start 0 ref_start full_start tail_start_p tail_start_n tail_mirror
vstart_p source tail_start_p 0
vstart_n source tail_start_n 0

.control
set num_threads=1

* OUTPUT CURRENT AND HEADROOM
* Each figure is printed once per output, p first. The headroom is the least output voltage that
* still gives 95% of the current at vsource.
op
set level = $&v(source)
dc vsource 0 0.6 2m
foreach mode full econ
  foreach side p n
    let iout = -1000*i(vac_{$mode}_{$side})
    let m_itail = -1
    let m_vmin = -1
    meas dc m_itail find iout at=$level
    if m_itail > 0
      let ilimit = 0.95*m_itail
      meas dc m_vmin when iout=$&ilimit rise=1
      echo "itail_{$mode}_ma = $&m_itail"
    else
      echo "itail_{$mode}_ma failed"
    end
    if m_vmin > 0
      echo "vtail_min_{$mode}_v = $&m_vmin"
    else
      echo "vtail_min_{$mode}_v failed"
    end
  end
end

* OUTPUT MATCH
foreach mode full econ
  let ip = -1000*i(vac_{$mode}_p)
  let in = -1000*i(vac_{$mode}_n)
  let m_ip = -1
  let m_in = -1
  meas dc m_ip find ip at=$level
  meas dc m_in find in at=$level
  if m_ip > 0 and m_in > 0
    let mismatch = 200*(m_ip - m_in)/(m_ip + m_in)
    echo "imatch_{$mode}_pct = $&mismatch"
  else
    echo "imatch_{$mode}_pct failed"
  end
end

* REFERENCE CURRENT AND LEAKAGE
let iref_pin = 1e6*i(vpin_full)
let ileak = 1e6*(i(vdd_off) + i(voff_p) + i(voff_n))
let m_iref = -1
let m_ioff = -1e9
meas dc m_iref find iref_pin at=$level
meas dc m_ioff find ileak at=$level
if m_iref > 0
  echo "iref_ua = $&m_iref"
else
  echo "iref_ua failed"
end
if m_ioff > -1e8
  echo "ioff_ua = $&m_ioff"
else
  echo "ioff_ua failed"
end

* OUTPUT ADMITTANCE AT 606 MHZ
* The outputs are driven in antiphase, as the pair's sources move at the oscillation frequency
ac lin 3 600meg 612meg
let cout_worst = 0
let zout_worst = 1e9
foreach mode full econ
  foreach side p n
    let yout = -i(vac_{$mode}_{$side})/v(tail_{$mode}_{$side})
    let cout = 1e15*imag(yout)/(2*pi*real(frequency))
    let zout = 1e-3/abs(yout)
    let m_cout = -1
    let m_zout = -1
    meas ac m_cout find cout at=606e6
    meas ac m_zout find zout at=606e6
    if m_cout <= 0
      let cout_worst = 1e9
    end
    if m_cout > cout_worst
      let cout_worst = m_cout
    end
    if m_zout <= 0
      let zout_worst = 0
    end
    if m_zout < zout_worst
      let zout_worst = m_zout
    end
  end
end
if cout_worst < 1e9
  echo "cout_ff = $&cout_worst"
else
  echo "cout_ff failed"
end
if zout_worst > 0
  echo "zout_kohm = $&zout_worst"
else
  echo "zout_kohm failed"
end

* START-UP AND BIAS CURRENT
* Settling is the last time either output crosses 95% of its final current after the ramp
tran 10n 30u
let istart_p = 1000*i(vstart_p)
let istart_n = 1000*i(vstart_n)
let ibias = 1000*i(vdd_start)
let m_ifinal = -1
let m_tsettle_p = -1
let m_tsettle_n = -1
let m_ipeak = -1
let m_ibias = -1
meas tran m_ifinal avg istart_p from=25u to=30u
meas tran m_ipeak max istart_p from=0 to=30u
meas tran m_ibias avg ibias from=25u to=30u
if m_ifinal > 0
  let ilimit = 0.95*m_ifinal
  meas tran m_tsettle_p when istart_p=$&ilimit cross=last
  meas tran m_tsettle_n when istart_n=$&ilimit cross=last
end
if m_tsettle_p > 0 and m_tsettle_n > 0
  let tstart = 1e6*m_tsettle_p
  if m_tsettle_n > m_tsettle_p
    let tstart = 1e6*m_tsettle_n
  end
  echo "tstart_us = $&tstart"
  echo "istart_peak_ma = $&m_ipeak"
else
  echo "tstart_us failed"
end
if m_ibias > 0
  echo "ibias_ma = $&m_ibias"
else
  echo "ibias_ma failed"
end

* SATURATION MARGIN AT 0.3 V
* Least vds - vdsat over the mirror and cascode devices that conduct, with both outputs at 0.3 V.
* It runs last because it moves the source node.
alter vsource dc=0.3
op
let sat_full = 1e3
let sat_econ = 1e3
foreach side p n
  foreach device xma xmca xmb xmcb
    let margin = 1e3*(@m.xfull.{$device}_{$side}.msky130_fd_pr__nfet_01v8[vds] - @m.xfull.{$device}_{$side}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < sat_full
      let sat_full = margin
    end
  end
  foreach device xma xmca
    let margin = 1e3*(@m.xecon.{$device}_{$side}.msky130_fd_pr__nfet_01v8[vds] - @m.xecon.{$device}_{$side}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < sat_econ
      let sat_econ = margin
    end
  end
end
echo "sat_margin_full_mv = $&sat_full"
echo "sat_margin_econ_mv = $&sat_econ"
.endc
.end
