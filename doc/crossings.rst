Corner crossings
================

The locked corners tie each process corner to one supply, one temperature and one side of the
passives (tt, ss_cold, ss_hot and ff_cold). The supply and temperature ranges of the
specification do not depend on the process, and the resistor and the MIM are separate process
steps, so a high resistor can meet a low MIM. Before the corners count as closed, each block's
shortest bench is run once at the crossings that the locked corners leave out. This note records
what every block does there.

Crossings
---------

We run eleven crossings of process, supply, temperature and the resistor and MIM corners:

- slow and cold: ss, -40 C, 1.62 V, with resistor and MIM both high, and both low
- fast and hot at low supply: ff, 125 C, 1.62 V, both low, and both high
- slow and hot with the resistor high: ss, 125 C, 1.62 V, both high (slow_hot_high, added after
  the review of the step-4 bias found the full-mode tail short of room there)
- passives against transistors: tt, 27 C, 1.80 V, both high, and both low
- passives against each other: tt, 1.62 V, resistor high with MIM low and the reverse, each at
  -40 C and at 125 C

The benches are those of the sign-off configuration. The pair, the tail mirror and the clock
buffer have their block benches, gm_bias with the tail mirror has the bias start-up bench,
series_cap has the transformer command bench, and the core with its load bank and series
capacitors has the loop bench. The tail has the headroom command bench, which finds its devices by
the labelled nets of the drawn core. ``crossings/bobreso.toml`` holds these corners and benches
(kind models, kit sky130), with osc_core as its merged Magic extraction like
``signoff/bobreso.toml``, and the cases found here as rows, which signoff judges. CI never runs
it. ``make crossings`` runs the 88 runs with ``signoff sim -j $(JOBS)`` into
``build/crossings/runs``, then writes the tables below with ``crossings/tables.py``. The whole
target took 4.7 minutes at -j 6 (25 CPU-minutes), most of it in the loop, headroom and model
start-up benches.

signoff accepts a sky130 corner with the resistor and the MIM on different sides, although its
help page reads "sky130: res and cap both low or high". It refuses only a corner that leaves one
of the two typical. For the four mixed crossings the run deck loads the resistor parameters of
one side, the MIM parameters of the other and the kit's ``res_high__cap_low`` (or
``res_low__cap_high``) files, which are the same files as the kit's own hl and lh library
sections. No stand-in check was needed.

Results
-------

Every figure quoted here is from the run named at the head of the tables (make crossings on
commit 58f3e49, started 2026-12-22 16:58 UTC, 4.7 minutes at -j 6). The loop, headroom and model
start-up runs simulate the extracted core with the clock buffer as signoff extracts it, except
the bias start-up bench, which simulates the gm_bias and tail_mirror schematics. The block
benches simulate their own cells.

Loop
^^^^

- The full mode keeps a least gain over the eight C_L codes of 1.39 or more at every crossing
  (row least_code_gain_full), the least at fast_hot_low, where the low resistor and the low MIM
  meet at 125 C.
- The economy mode keeps 1.32 or more at every crossing (row least_code_gain_econ), the least at
  fast_hot_high and 1.35 at slow_hot_high, where the res-high hot crossings meet the economy
  load's slowest drain pole.
- The spur meets its row at every crossing, the highest being -6.34 dB in economy at code 0 at
  slow_hot_high and -6.46 dB at slow_cold_high (the locked ss_cold conditions).

Economy start-up
^^^^^^^^^^^^^^^^

The model fitted to the extracted core at each crossing reaches 90% of its settled amplitude
within 7.1 to 17.3 us of the 100 uV kick at C_L code 0 and within 8.0 to 18.4 us at code 7
(rows startup_econ_code0 and startup_econ_code7), the longest at fast_hot_low, then 12.6 and
15.8 us at fast_hot_high. Codes 1 to 6 were not run: the economy loop gain falls
from code to code between them at every crossing (loop bench), so code 7, with the least gain
and the most load, is taken to bound them. With the PTAT core alone the economy reference fell with res high at 125 C, and fast_hot_high
read 22.9 and 35.4 us (doc/failures.rst, "Economy start-up with res high at 125 C").

Tail
^^^^

The headroom bench starts both modes near their settled swing and reads the least vds - vdsat of
the tail devices after 60 ns (rows tail_headroom and tail_headroom_econ). The full-mode tail
keeps 29.2 mV or more at every crossing, least at slow_cold_high, and 37.8 mV at slow_hot_high.
The economy tail keeps 32.5 mV or more, least at slow_hot_high. The full-mode tail was 23 mV
out of saturation at slow_hot_high before gm_bias took a share of the full-mode reference from
the supply (doc/failures.rst, "Full-mode tail at ss, 125 C with res high"), because the high
resistor drops most across the full-mode load while the slow pair needs the most gate voltage.

Bias block
^^^^^^^^^^

gm_bias gives an economy reference of 15.5 to 24.7 uA, least at slow_cold_high and most at
fast_hot_low, which sets 3.49 to 5.59 mA of economy tail in all; the PTAT core itself carries
4.9 to 8.4 uA. The full-mode tail spans 6.71 to 8.67 mA. The supply share makes it least with
res high at 1.62 V and most at typical_low, at 1.8 V with res low. Both modes start within
1.5 us of a 1 us supply ramp and follow a 200 us ramp. With iref open the tail carries at most
0.05 uA.

The run of commit 11e0523 read 352 uA of tail with iref open at fast_hot_low, halfway up the
200 us ramp in full mode, and 4.4 uA at the tt, 125 C crossings. The supply share leaked into the
reference through its enable pfet, which was gated from absent, a pfet threshold below vdd. The
enable is now gated from absent restored to the rails and is a long device (doc/failures.rst).

Cross-coupled pair
^^^^^^^^^^^^^^^^^^

The bench feeds the pair from ideal tails at the mirror's nominal currents. The economy gm spans
33.1 to 47.9 mS and the full gm 63.1 to 88.8 mS, and the drain capacitance stays within 183 to
249 fF. The full-mode drain sits at 1.04 V at slow_hot_high and at up to 1.38 V with the low
resistor.

Tail mirror
^^^^^^^^^^^

The mirror block bench takes 20 uA straight into its reference, without gm_bias. It gives 4.18 to
4.30 mA in full mode and 2.31 to 2.37 mA in economy, and it starts within 4.3 us. Its least static
saturation margin with the outputs held at 0.3 V is -14 mV at slow_hot_high, since the triode
device under vtri went from 7 to 6 um and moved room from the cascode to the mirror. In the core
the full-mode reference falls there and the sources stay above 0.31 V, where the headroom bench
reads 37.8 mV.

Clock buffer
^^^^^^^^^^^^

The buffer, as signoff extracts its drawing, works at every crossing. The duty cycle stays within
46.7 to 50.3% at both swings (the least at slow_cold_high with the large swing), the delay within
351 to 615 ps (slowest at slow_cold_high), the supply current within 0.63 to 1.07 mA and the
input capacitance within 37 to 41 fF.

Series capacitors
^^^^^^^^^^^^^^^^^

C_s follows the MIM corner alone: R_s' of 41.4 to 64.4 ohm, which moves f_s' by -196 and +186 ppm
against the typical. The computed network agrees with ngspice within 0.075% and 3.7 ppm. The
shift of f_s' is larger than the 170 ppm that the frequency budget allots to the MIM spread. The
resistor corner moves only the pad bias (168 to 262 kohm).

Open points
-----------

- The MIM spread moves f_s' by up to 196 ppm.

Not run at the crossings: the osc, startup, push, tempco and duty benches, and mismatch.

Figures
-------

.. include:: crossings_tables.rst
