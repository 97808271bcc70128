.subckt oscillator full=0 supply=1.8
vsupply supply_source 0 {supply}
rsupply supply_source vdd 0.5
* 20 uA reference with 5 Mohm of output resistance
iref vdd iref 20u
rref vdd iref 5meg
* The mode strap is static, so that the operating point already holds the mode's own bias and
* no bias transient of the tail mirror runs into the start.
vfull full_drive 0 {full*supply}
rfull full_drive full 1k
* default C_L code 0
rcode2 cl2 0 1k
rcode1 cl1 0 1k
rcode0 cl0 0 1k
xdut vdd 0 iref full cl2 cl1 cl0 xa xb clk bobreso
* Top-level wiring that the configuration estimates, on the drains inside xdut. The drawn
* macro's configuration gives an empty wire_loads, because its extraction holds the wiring.
xwires xdut.dp xdut.dn xa xb clk 0 wire_loads
* no kick until the deck's search sets one
xfbar xa xb 0 fbar_package
cload clk 0 50f
.ends oscillator

* KICK SEARCH
* The search starts from an upper bound on the settled swing. A device carries at most twice its
* tail, so the fundamental of the current into the resonator is at most (4/pi) I_tail, below
* (2/pi) I_dd, and the motional current is (1 + C0/C_s') times that. The kick charges Cm for 60 ps,
* which gives a motional current of omega times the kick times 60 ps.
.param kick_c0=5.3p kick_series_cap=0.875p kick_frequency=606.43e6 kick_length=60p kick_pi=3.14159265
.csparam kick_per_supply_amp={(1 + kick_c0/kick_series_cap) * 2 / kick_pi / (2 * kick_pi * kick_frequency * kick_length)}
.csparam kick_omega={2 * kick_pi * kick_frequency}
* two windows of the motional current in each pilot
.csparam pilot_early=2n pilot_early_end=3n pilot_late=6n pilot_end=7n
