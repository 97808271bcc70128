Loop window
===========

The economy loop gain and the spurious-mode margin pull the drain capacitance in opposite
directions, so the broken-loop bench was built before any block was polished and the window
was mapped on transistors over the four corners, the eight C_L codes and both modes.

How the loop is read
--------------------

The loop bench (benches/loop.sp) breaks core a at both gates and drives them antiphase from one
floating source. Each drain of core a carries the gates of core b, a whole replica core with
its own tail, series capacitors, resonator and loads, so the load keeps the negative input
conductance of a degenerated gate. Core c loads core b the same way. One pass through the pair
is A = (v(dn) - v(dp)) / (v(gp) - v(gn)), and the loop gain is A squared.

The main crossing is the zero-phase crossing nearest f_s' at which the phase falls through
zero. The rising crossing near f_p lies within 1400 ppm of f_s' and carries no oscillation, so
it is read as one of the other crossings. The spurious-mode figure is the highest loop gain, in
dB, at any other zero-phase crossing from 100 MHz to 20 GHz.

Choice
------

No window exists for the two rows together. The estimate below, and the map, show that a loop
gain of 2 in economy mode with the spur at -6 dB needs about 55 mS per device, where the
economy current gives 22 mS at ss_hot. Following the priority of the plan, the design holds the
spurious loop gain below -6 dB everywhere and keeps the economy gain above 1 at every corner at
the default code, and loop_gain_econ goes through recorded attempts (signoff/attempts).

With a drain capacitance C_d, load R and series-capacitor half C_h (about 1.5 pF), a linear
half-circuit gives

- at the main crossing, A = gm R / ((1 + gm R_s'/2)(1 + (w R C_d)^2)),
- at the spurious crossing, A = gm R / (1 + gm R C_d / C_h).

With the spur held at -6 dB, the best economy A is about 0.71 G / (2 (1 + k)), with
G = gm / (w C_h) and k = gm R_s' / 2, which reaches 1.41 (a loop gain of 2) only near
gm = 55 mS.

The chosen first cut:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Full mode
     - Economy mode
   * - Tail current a side
     - 4.5 mA
     - 1.5 mA
   * - Drain load
     - about 78 ohm
     - about 170 ohm
   * - Drain capacitance from the bank at code 0
     - 1.3 pF + 0.4 pF (C_full)
     - 1.3 pF
   * - Code step
     - 50 fF
     - 50 fF

The default C_L code is 0. Higher codes add capacitance above a base that already holds the
spur, so they trade loop gain for margin and pull the frequency down. At ss_hot the economy
loop gain falls below 1 from code 3 up, which limits the useful economy codes to 0 to 2 there.

The steps that led to this choice are in doc/failures.rst and signoff/attempts/loop_1.md.

Map
---

Run: the loop bench of ``signoff run signoff/bobreso.toml`` on a clean clone of commit 26aa485,
on the schematic of the first cut (transistors, AC), tabulated by ``python3 doc/loop_map.py``.
The same figures came from ``signoff sim signoff/bobreso.toml loop --corner
tt,ss_cold,ss_hot,ff_cold`` while the cut was chosen.

.. include:: loop_map.rst
