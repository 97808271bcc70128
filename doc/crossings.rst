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
target took 21 minutes at -j 6 beside other work, most of it in the loop and headroom benches.

signoff accepts a sky130 corner with the resistor and the MIM on different sides, although its
help page reads "sky130: res and cap both low or high". It refuses only a corner that leaves one
of the two typical. For the four mixed crossings the run deck loads the resistor parameters of
one side, the MIM parameters of the other and the kit's ``res_high__cap_low`` (or
``res_low__cap_high``) files, which are the same files as the kit's own hl and lh library
sections. No stand-in check was needed.

Results
-------

Every figure quoted here is from the run named at the head of the tables (make crossings on
commit e8f903d, started 2026-12-21 12:15 UTC). The loop, headroom and bias runs simulate the
extracted core (with the clock buffer as schematic); the block benches simulate their own cells.

Loop
^^^^

- The full mode keeps a least gain over the eight C_L codes of 1.38 or more at every crossing
  (row least_code_gain_full), the least at fast_hot_low, where the low resistor and the low MIM
  meet at 125 C.
- The economy mode keeps 1.36 or more everywhere but at two res-high hot crossings: 1.15 at
  fast_hot_high and 1.23 at slow_hot_high (row least_code_gain_econ, listed in signoff/pending).
  Code 0 reads 1.20 and 1.27 there, so the economy mode starts at every code. The PTAT core of
  gm_bias follows 1/R and gives least with res high, where the economy load's drain pole is
  slowest.
- The spur meets its row at every crossing, the highest being -6.47 dB at slow_cold_high (the
  locked ss_cold conditions).

Tail
^^^^

The headroom bench starts both modes near their settled swing and reads the least vds - vdsat of
the tail devices after 60 ns (rows tail_headroom and tail_headroom_econ). The economy tail keeps
26.5 mV or more at every crossing. The full-mode tail keeps 14 mV or more at every crossing but
slow_hot_high, where its cascode is 23 mV out of saturation: the high resistor drops most across
the full-mode load while the slow pair needs the most gate voltage. This case is listed in
signoff/pending.

Bias block
^^^^^^^^^^

gm_bias gives an economy reference of 18.7 to 24.6 uA (5.9 to 9.9 uA of it from the PTAT core),
which sets 4.13 to 5.54 mA of economy tail in all, and 7.57 to 8.27 mA in full mode. Both start
within 1.3 us of a 1 us supply ramp and follow a 200 us ramp. With iref open the tail carries at
most 0.09 uA.

Cross-coupled pair
^^^^^^^^^^^^^^^^^^

The bench feeds the pair from ideal tails at the mirror's nominal currents. The economy gm spans
33.1 to 47.9 mS and the full gm 63.1 to 88.8 mS, and the drain capacitance stays within 183 to
249 fF. The full-mode drain sits at 1.04 V at slow_hot_high and at up to 1.38 V with the low
resistor.

Tail mirror
^^^^^^^^^^^

The mirror block bench takes 20 uA straight into its reference, without gm_bias. It gives 4.14 to
4.27 mA in full mode and 2.28 to 2.35 mA in economy, its least static saturation margin with the
outputs at 0.3 V is 9 mV (slow_hot_high), and it starts within 4.3 us.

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

Full-mode tail with the supply share
------------------------------------

Since commit 54caafb a share of the full-mode reference comes from vdd through a res_high_po
(doc/failures.rst), so the full-mode current falls with res high and at 1.62 V. The loop and
headroom benches were run again at every crossing on the extracted core of that commit
(``signoff sim crossings/bobreso.toml headroom loop -j 3``). The full-mode tail now keeps
29.3 mV or more everywhere, the least at slow_cold_high, and 34.9 mV at slow_hot_high, which
closes the open point on the full-mode tail listed below. The economy figures moved by 0.01 at
most, so the economy least gain stays short at fast_hot_high and slow_hot_high. The full-mode
least gain fell by 0.07 to 0.13 where the current falls and rose by 0.04 at typical_low, and
the highest spur went from -6.47 to -6.51 dB.

======================== =========================== ================== =================================
Crossing                 Least gain, economy / full  Highest spur (dB)  Tail margin, full / economy (mV)
======================== =========================== ================== =================================
slow_cold_high           1.65 / 2.29                 -6.51              29.3 / 37.0
slow_cold_low            1.80 / 1.64                 -7.06              34.5 / 38.6
fast_hot_low             1.43 / 1.38                 -8.44              64.9 / 76.1
fast_hot_high            1.16 / 1.72                 -7.70              57.7 / 74.1
slow_hot_high            1.23 / 1.81                 -6.82              34.9 / 69.1
typical_high             1.50 / 2.18                 -6.97              52.1 / 60.4
typical_low              1.69 / 1.59                 -7.47              59.6 / 62.2
res_high_cap_low_cold    1.68 / 1.90                 -7.23              33.9 / 39.9
res_high_cap_low_hot     1.35 / 1.63                 -7.57              55.2 / 70.2
res_low_cap_high_cold    1.85 / 2.10                 -7.13              37.5 / 42.0
res_low_cap_high_hot     1.48 / 1.74                 -7.60              61.6 / 75.7
======================== =========================== ================== =================================

Open points
-----------

- The economy least gain over the codes is 1.15 at fast_hot_high and 1.23 at slow_hot_high.
- The full-mode tail leaves saturation by 23 mV at slow_hot_high.
- The MIM spread moves f_s' by up to 196 ppm.

Not run at the crossings: the osc, startup, push, tempco and duty benches, and mismatch.

Figures
-------

.. include:: crossings_tables.rst
