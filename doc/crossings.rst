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
it. ``make crossings`` runs the 77 runs with ``signoff sim -j $(JOBS)`` into
``build/crossings/runs``, then writes the tables below with ``crossings/tables.py``. The whole
target took 4.7 minutes at -j 6, most of it in the loop and headroom benches.

signoff accepts a sky130 corner with the resistor and the MIM on different sides, although its
help page reads "sky130: res and cap both low or high". It refuses only a corner that leaves one
of the two typical. For the four mixed crossings the run deck loads the resistor parameters of
one side, the MIM parameters of the other and the kit's ``res_high__cap_low`` (or
``res_low__cap_high``) files, which are the same files as the kit's own hl and lh library
sections. No stand-in check was needed.

Results
-------

Every figure quoted here is from the run named at the head of the tables (make crossings on
commit 480f2b0, started 2026-12-21 18:27 UTC, 4.7 minutes at -j 6). The loop, headroom and bias
runs simulate the extracted core (with the clock buffer as schematic), except the bias start-up
bench, which simulates the gm_bias and tail_mirror schematics. The block benches simulate their
own cells.

Loop
^^^^

- The full mode keeps a least gain over the eight C_L codes of 1.38 or more at every crossing
  (row least_code_gain_full), the least at fast_hot_low, where the low resistor and the low MIM
  meet at 125 C.
- The economy mode keeps 1.37 or more everywhere but at two res-high hot crossings: 1.17 at
  fast_hot_high and 1.24 at slow_hot_high (row least_code_gain_econ, listed in signoff/pending).
  Code 0 reads 1.21 and 1.29 there, so the economy mode starts at every code. The PTAT core of
  gm_bias follows 1/R and gives least with res high, where the economy load's drain pole is
  slowest.
- The spur meets its row at every crossing, the highest being -6.43 dB at slow_cold_high (the
  locked ss_cold conditions).

Tail
^^^^

The headroom bench starts both modes near their settled swing and reads the least vds - vdsat of
the tail devices after 60 ns (rows tail_headroom and tail_headroom_econ). The full-mode tail
keeps 29.3 mV or more at every crossing and the economy tail 36.9 mV or more, both least at
slow_cold_high. At slow_hot_high the full-mode tail keeps 38.5 mV. It was 23 mV out of
saturation there before gm_bias took a share of the full-mode reference from the supply
(doc/failures.rst, "Full-mode tail at ss, 125 C with res high"), because the high resistor drops
most across the full-mode load while the slow pair needs the most gate voltage.

Bias block
^^^^^^^^^^

gm_bias gives an economy reference of 18.7 to 24.6 uA (5.9 to 9.9 uA of it from the PTAT core),
which sets 4.18 to 5.59 mA of economy tail in all. The full-mode tail spans 6.86 to 8.86 mA. The
supply share makes it least with res high at 1.62 V and most at typical_low, at 1.8 V with res
low. Both modes start within 1.3 us of a 1 us supply ramp and follow a 200 us ramp. With iref
open the tail carries at most 0.09 uA.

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

The mirror block bench takes 20 uA straight into its reference, without gm_bias. It gives 4.19 to
4.30 mA in full mode and 2.31 to 2.37 mA in economy, and it starts within 4.3 us. Its least static
saturation margin with the outputs held at 0.3 V is -11 mV at slow_hot_high and -5 mV at
res_high_cap_low_hot, since the triode device under vtri went from 7 to 6 um and moved room from
the cascode to the mirror. In the core the full-mode reference falls at those crossings and the
sources stay above 0.31 V, where the headroom bench reads 38.5 and 55 mV.

Clock buffer
^^^^^^^^^^^^

The buffer works at every crossing. The duty cycle stays within 49.0 to 50.7% at both swings, the
delay within 241 to 437 ps (slowest at slow_cold_low), the supply current within 0.51 to 0.78 mA
and the input capacitance within 16 to 19 fF.

Series capacitors
^^^^^^^^^^^^^^^^^

C_s follows the MIM corner alone: R_s' of 41.4 to 64.4 ohm, which moves f_s' by -196 and +186 ppm
against the typical. The computed network agrees with ngspice within 0.075% and 3.7 ppm. The
shift of f_s' is larger than the 170 ppm that the frequency budget allots to the MIM spread. The
resistor corner moves only the pad bias (168 to 262 kohm).

Open points
-----------

- The economy least gain over the codes is 1.17 at fast_hot_high and 1.24 at slow_hot_high.
- The MIM spread moves f_s' by up to 196 ppm.

Not run at the crossings: the osc, startup, push, tempco and duty benches, and mismatch.

Figures
-------

.. include:: crossings_tables.rst
