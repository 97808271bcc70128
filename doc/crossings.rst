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
its load bank and series capacitors has the loop bench. ``crossings/bobreso.toml`` holds these
corners and benches (kind models, kit sky130) and no row, so it judges nothing, and CI never runs
it. ``make crossings`` runs the 50 runs with ``signoff sim -j 3`` into ``build/crossings/runs``,
then writes the tables below with ``crossings/tables.py``. The whole target takes about nine
minutes on three cores, most of it in the loop bench.

signoff accepts a sky130 corner with the resistor and the MIM on different sides, although its
help page reads "sky130: res and cap both low or high". It refuses only a corner that leaves one
of the two typical. For the four mixed crossings the run deck loads the resistor parameters of
one side, the MIM parameters of the other and the kit's ``res_high__cap_low`` (or
``res_low__cap_high``) files, which are the same files as the kit's own hl and lh library
sections. No stand-in check was needed.

Results
-------

Every figure quoted here is from the schematic, in the run named at the head of the tables (commit
b6a211b, started 2026-12-21 00:42 UTC).

Loop
^^^^

- The economy gain at code 0 is below the specification's 2 at every crossing, as at the locked
  corners, where the row is pending. The best is 1.55 (res_high_cap_low_cold).
- At every 125 C crossing the economy gain is below 1, so the economy mode does not start:
  0.93 at fast_hot_low, 0.74 at fast_hot_high, 0.97 at res_high_cap_low_hot and 0.90 at
  res_low_cap_high_hot. The locked ss_hot corner read 1.08 in the signoff run on a clean clone
  of commit 26aa485, so it is not the worst hot case.
- The full mode starts everywhere. Its least gain is 1.03 at fast_hot_low, where the low resistor
  gives a 54 ohm load and the low MIM raises R_s' to 64 ohm. Low passives are the weak side of
  the full mode (1.24 at typical_low, 1.36 at slow_cold_low).
- The mixed passives are not the worst case. At 125 C the resistor high with the MIM low gives
  0.97 and the reverse 0.90, while both high with ff transistors give 0.74.
- The spur meets its row at every crossing. The highest is -6.70 dB at slow_cold_high, which is
  the locked ss_cold corner.

Two effects meet in the hot failure. At 125 C the economy gm is about 22 mS a device at every
process, against 27 mS at 27 C and 32 mS at -40 C. The pair's output conductance then grows from
ss to ff, which lowers the economy drain load. Operating points of the block_cross_pair run deck
of fast_hot_low with only the process swapped (125 C, 1.62 V, resistor and MIM low, scratch runs
that are not kept) give:

.. list-table::
   :header-rows: 1

   * - process
     - pair gds (mS)
     - economy load at 606 MHz (ohm)
     - gm (mS)
   * - ss
     - 0.91
     - 130.4
     - 22.1
   * - tt
     - 1.31
     - 124.3
     - 21.8
   * - ff
     - 1.86
     - 116.5
     - 21.9

Taking the pair's gds out leaves about 148 ohm in all three, and the economy switch leaks under
6 uS. The high passives then add phase at the drains. At fast_hot_high the economy crossing sits
2965 ppm below f_s', against 823 ppm at fast_hot_low, and the gain there falls from 0.93 to 0.74.

Cross-coupled pair
^^^^^^^^^^^^^^^^^^

The bench feeds the pair from ideal tails of 1.5 and 4.5 mA. The economy gm spans 21.8 to
32.3 mS and the full gm 51.6 to 74.0 mS, and the drain capacitance stays within 198 to 294 fF.
With the high resistor the full-mode drop is 0.40 to 0.42 V (highest at fast_hot_high and
res_high_cap_low_hot), above the 0.35 V held in the headroom budget. The mirror gives 2 to 5% more
than these tails, so the drop in the core is larger still. The full-mode source node (drain level
less vgs) is lowest at slow_cold_high, 0.34 V, which again is the locked ss_cold corner.

Tail mirror
^^^^^^^^^^^

The mirror works at every crossing. It gives 4.60 to 4.72 mA in full mode and 1.53 to 1.57 mA in
economy, its least saturation margin with the outputs at 0.3 V is 16 mV (slow_cold_low), and it
starts within 5.6 us. These margins are static. Under the full-mode swing the tail leaves
saturation at ss_cold, which is listed as tail_headroom_ss_cold.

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

- The economy mode does not start at 125 C and 1.62 V with tt or ff transistors, with every
  pairing of the passives run there. No locked corner covers this.
- The full-mode gain at fast_hot_low is 3% above 1.
- The full-mode drop with the high resistor is 0.40 to 0.42 V on ideal 4.5 mA tails.
- The MIM spread moves f_s' by up to 196 ppm.

Not run at the crossings: the osc, startup, push, tempco and duty benches, mismatch, and any
extracted layout.

Figures
-------

.. include:: crossings_tables.rst
