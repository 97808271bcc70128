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

No window exists for the two rows together. Following the priority of the plan, the design
holds the spurious loop gain below -6 dB everywhere and keeps the economy gain above 1 at every
corner at the default code, and loop_gain_econ went through three recorded attempts
(signoff/attempts). It stays pending with its best figure.

With a drain capacitance C_d, load R and series-capacitor half C_h (about 1.5 pF), a linear
half-circuit gives

- at the main crossing, A = gm R / ((1 + gm R_s'/2)(1 + (w R C_d)^2)),
- at the spurious crossing, A = gm R / (1 + gm R C_d / C_h).

The spur binds at the cold corners, where gm is highest, and the economy gain at the hot ones,
where it is lowest. With the drain capacitance that holds the spur at ss_cold, the economy gain
at ss_hot is about 1/1.3 of that at ss_cold, and a gain of 2 there needs about 45 to 55 mS per
device. The drain pole dominates the main crossing, so a larger economy load lowers the gain,
and current is the one lever that pays. The supply-current budget and the full-mode tail's
headroom at ss_cold cap it.

The present design (tail currents at tt from the model bench of the .ci/run on a clean clone of
commit b4dec78, as in the datasheet; loads from signoff/attempts/loop_4.md; capacitors from the
load_bank schematic):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Full mode
     - Economy mode
   * - Pair
     - nfet_01v8_lvt, 400 um, L 0.15 um
     - same
   * - Tail current a side at tt
     - 3.98 mA
     - 2.24 mA
   * - Drain load at tt
     - about 90 ohm
     - about 155 ohm
   * - Drain capacitance from the bank at code 0
     - 1.29 pF + 210 fF (C_full)
     - 1.29 pF
   * - Code step
     - 6.25 fF
     - 6.25 fF

The default C_L code is 0. Higher codes add capacitance above a base that already holds the
spur, so they trade loop gain for margin and pull the frequency down. On the drawn core the
economy loop gain falls from code to code, and its least over the eight codes is 1.32 at ff,
125 C, 1.62 V with res and cap high (make crossings on commit 58f3e49, doc/crossings.rst).

The steps that led to this choice are in doc/failures.rst and signoff/attempts/loop_1.md to
loop_3.md.

Map
---

Run: the loop bench of the signoff run named in the README, on the extracted core (transistors,
AC), tabulated by ``python3 doc/loop_map.py``.

.. include:: loop_map.rst
