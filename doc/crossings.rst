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

We run ten crossings of process, supply, temperature and the resistor and MIM corners:

- slow and cold: ss, -40 C, 1.62 V, with resistor and MIM both high, and both low
- fast and hot at low supply: ff, 125 C, 1.62 V, both low, and both high
- passives against transistors: tt, 27 C, 1.80 V, both high, and both low
- passives against each other: tt, 1.62 V, resistor high with MIM low and the reverse, each at
  -40 C and at 125 C

The benches are those of the sign-off configuration. The pair, the tail mirror and the clock
buffer have their block benches, series_cap has the transformer command bench, and the core with
its load bank and series capacitors has the loop bench. The full-mode tail has a headroom bench
of its own. ``crossings/bobreso.toml`` holds these corners and benches (kind models, kit sky130)
and the cases found here as rows (economy_starts, full_starts, spurious_mode_crossings and
tail_headroom), which signoff judges. CI never runs it. ``make crossings`` runs the 60 runs with ``signoff sim -j $(JOBS)`` into
``build/crossings/runs``, then writes the tables below with ``crossings/tables.py``. The whole
target took about eleven minutes on five cores, most of it in the loop and headroom benches.

signoff accepts a sky130 corner with the resistor and the MIM on different sides, although its
help page reads "sky130: res and cap both low or high". It refuses only a corner that leaves one
of the two typical. For the four mixed crossings the run deck loads the resistor parameters of
one side, the MIM parameters of the other and the kit's ``res_high__cap_low`` (or
``res_low__cap_high``) files, which are the same files as the kit's own hl and lh library
sections. No stand-in check was needed.

Results
-------

Every figure quoted here is from the schematic, in the run named at the head of the tables
(commit 54fc1fc, started 2026-12-21 03:42 UTC). Note that the loop bench on the schematic has no
wiring on the drains, while the drawn core carries about 175 fF a drain, for which the bank base
was trimmed from 1.5 to 1.4 pF. The schematic therefore reads the spur about 0.6 dB high and the
economy gain about 20% high against the extracted core (compare doc/extraction.rst).

Loop
^^^^

- The economy mode starts at every crossing (row economy_starts of crossings/bobreso.toml). The
  least economy gain at code 0 is 1.35 at fast_hot_high. On the extracted core a scratch run of
  the loop deck at the same crossing read 1.05, and 0.76 at code 7, which is listed in
  signoff/pending (economy_codes_hot).
- The first cut did not start in economy mode at any 125 C crossing (0.74 at fast_hot_high,
  see doc/failures.rst). The economy current went from 1.5 to 2.2 mA a side and the pair to a
  low-threshold device, and the case is kept as the row economy_starts.
- The full mode starts everywhere (row full_starts). Its least gain is 1.09 at fast_hot_low,
  where the low resistor gives a 47 ohm load and the low MIM raises R_s' to 64 ohm.
- The spur misses its row on the schematic at slow_cold_high, -5.91 dB. These are the
  conditions of the locked ss_cold corner, where the extracted core reads -6.49 dB and meets
  the row. Every other crossing meets it on the schematic as well, the highest being -6.14 dB
  at slow_cold_low.

Full-mode tail
^^^^^^^^^^^^^^

The headroom bench starts the full-mode oscillator near its settled swing and reads the least
vds - vdsat of the tail devices over the timed window (row tail_headroom). It is 16 mV at
slow_cold_high, the locked ss_cold corner, and 15 to 47 mV at the other crossings but one. At
res_high_cap_low_hot (tt, 125 C, 1.62 V) it is -7 mV: the high resistor drops most across the
full-mode load while the hot pair needs more gate voltage. This case is listed in
signoff/pending (tail_headroom_hot). The bench probes the tail's devices by name, so it runs on
the schematic only.

Cross-coupled pair
^^^^^^^^^^^^^^^^^^

The bench feeds the pair from ideal tails of 2.2 and 5.2 mA. The economy gm spans 33.4 to
47.9 mS and the full gm 64.7 to 89.1 mS, and the drain capacitance stays within 181 to 283 fF.
With the high resistor the full-mode drain sits at 1.20 to 1.23 V, a drop of 0.40 to 0.42 V.

Tail mirror
^^^^^^^^^^^

The mirror works at every crossing. It gives 5.40 to 5.52 mA in full mode and 2.28 to 2.34 mA in
economy, its least static saturation margin with the outputs at 0.3 V is 15 mV
(res_high_cap_low_hot), and it starts within 4.4 us.

Clock buffer
^^^^^^^^^^^^

The buffer works at every crossing. The duty cycle stays within 49.0 to 50.7% at both swings, the
delay within 241 to 437 ps (slowest at slow_cold_low), the supply current within 0.51 to 0.78 mA
and the input capacitance within 16 to 19 fF.

Series capacitors
^^^^^^^^^^^^^^^^^

C_s follows the MIM corner alone: 1.976 pF high and 1.538 pF low, which give R_s' of about 41.4
and 64.4 ohm and move f_s' by -196 and +186 ppm against the typical. The computed network agrees
with ngspice within 0.075% and 3.7 ppm. The shift of f_s' is larger than the 170 ppm that the
frequency budget allots to the MIM spread. The resistor corner moves only the pad bias (168 to
262 kohm).

Open points
-----------

- The full-mode tail leaves saturation by 7 mV at tt, 125 C, 1.62 V with res high and cap low.
- On the extracted core the economy mode does not start at code 7 at 125 C with tt or ff
  transistors.
- The spur reads -5.91 dB on the schematic at slow_cold_high, which the drawn core's wiring
  brings to -6.49 dB.
- The full-mode gain at fast_hot_low is 9% above 1.
- The MIM spread moves f_s' by up to 196 ppm.

Not run at the crossings: the osc, startup, push, tempco and duty benches, mismatch, and the
extracted core (but for the scratch loop runs named above).

Figures
-------

.. include:: crossings_tables.rst
