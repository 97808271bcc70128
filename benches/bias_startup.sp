Bias block and tail mirror start-up from a supply ramp, both modes, with and without iref
.param vdd=1.8
.param vsource=0.45
.include ../cells/gm_bias.spice
.include ../cells/tail_mirror.spice

* BIAS BLOCK INTO THE TAIL MIRROR
* As wired in osc_core, with a probe on the block's own branch and on each tail output
.subckt bias_tail supply pin full source
xbias supply 0 pin full reference gm_bias
vreference reference tail_reference 0
xtail supply 0 tail_reference full tail_p tail_n tail_mirror
vtail_p source tail_p 0
vtail_n source tail_n 0
.ends bias_tail

* SUPPLY, MODE STRAPS AND SOURCE NODE
* The supply holds {vdd} for the operating point, and the control block writes each ramp into it.
vramp ramp 0 pwl(0 {vdd} 1 {vdd})
vsource source 0 {vsource}
rfull_high ramp full_high 1k
rfull_low 0 full_low 1k

* IREF PRESENT
* 20 uA with 0.2 V of compliance, like an on-chip pfet source, so that it cannot lift the pin above
* the ramping supply
bref_full ramp pin_full i=20u*tanh(max(v(ramp)-v(pin_full), 0)/0.1)
rref_full ramp pin_full 1meg
xfull ramp pin_full full_high source bias_tail
bref_econ ramp pin_econ i=20u*tanh(max(v(ramp)-v(pin_econ), 0)/0.1)
rref_econ ramp pin_econ 1meg
xecon ramp pin_econ full_low source bias_tail

* IREF OPEN
* The pin floats, with nothing to lift it
xfull_open ramp pin_full_open full_high source bias_tail
xecon_open ramp pin_econ_open full_low source bias_tail

.save i(v.xfull.vreference) i(v.xfull.vtail_p) i(v.xfull.vtail_n)
.save i(v.xecon.vreference) i(v.xecon.vtail_p) i(v.xecon.vtail_n)
.save i(v.xfull_open.vreference) i(v.xfull_open.vtail_p) i(v.xfull_open.vtail_n)
.save i(v.xecon_open.vreference) i(v.xecon_open.vtail_p) i(v.xecon_open.vtail_n)
* The economy reference holds a copy of iref beside the PTAT core, so the core's own branch is
* read at its wide device
.save @m.xecon.xbias.xmc.msky130_fd_pr__nfet_01v8[id]

* RAMPS
* The fast ramp runs to 5 us and the slow one to 240 us, each settled over its last tenth.
.csparam supply={vdd}
.csparam fast_rise=1u fast_stop=5u slow_rise=200u slow_stop=240u

.control
set num_threads=1
set filetype=binary

* OPERATING POINT AT THE CORNER SUPPLY
op
write bias_op.raw

* FAST RAMP
alter @vramp[pwl] = [ 0 0 $&const.fast_rise $&const.supply ]
tran 5n $&const.fast_stop 0 20n
write bias_fast.raw

* SLOW RAMP
alter @vramp[pwl] = [ 0 0 $&const.slow_rise $&const.supply ]
tran 1u $&const.slow_stop 0 1u
write bias_slow.raw
.endc
.end
