Schematic against extracted core
================================

Every bench simulates osc_core as drawn, from the C-only extraction that ``make layout`` writes
with Magic (parallel fingers merged by ``m``), which signoff matches against the schematic and
against the capacitance of its own extraction. The table below sets the main figures of that run beside the same
benches on the schematic, where the core carries no wiring and the bank base of 1.4 pF.

The drawing adds about 115 fF of wiring to each drain and about 60 fF to each gate, which sits
on the opposite drain, and about 170 fF to each source node. Magic also counts the junction
perimeter of every finger, which the schematic's shared diffusions leave out. Together they
lower the economy loop gain by 17 to 21% and the spur by 0.45 to 0.58 dB, and pull both modes
60 to 100 ppm further below f_s'. The bank base was trimmed from 1.5 to 1.4 pF for the drawn
drain wiring (doc/failures.rst, "Economy gain lost to the drawing"), so the schematic of the
release reads the spur about 0.5 dB higher than the drawn core.

Runs: ``signoff sim signoff/bobreso.toml osc loop startup push --schematic --corner
tt,ss_cold,ss_hot,ff_cold`` on commit 54fc1fc for the schematic, and the .ci/run on a clean clone
of commit 92c3585 for the extracted core. The benches are the same in both, and the supply
current rows hold at tt alone. These runs are of the attempt-3 core, before gm_bias, the new
loads and the smaller bank steps. They were not repeated for this design, whose figures come from
the extracted core alone (README, doc/crossings.rst).

.. include:: extraction_table.rst

Top-level wiring of the macro
-----------------------------

The benches of signoff/bobreso.toml simulate the extracted core and the clock buffer joined by
schematic wiring, and cells/wire_loads.spice puts an estimate of the top-level wiring on those
nets (placed by benches/fixture.spice, and included only by the configurations of the leaf
blocks). The drawn macro carries that wiring itself: the gate crossing and the drain lines to
the buffer in met3 and met4, xa out to the west edge, and xb round the buffer to the east edge
(layout/bobreso.tcl, doc/bobreso_layout.png).

The table sets each estimate beside what the drawing adds. The drawn figure of a net is its total
capacitance in the merged-finger Magic extraction of the whole macro (build/layout/bobreso.spice),
less that of the nets that it joins in the core's own extraction (build/layout/osc_core.spice,
where gn is part of dp and gp part of dn) and in the buffer's, extracted alone in the same way.
It holds the wiring's capacitance to ground, to the supplies and to every other net. Only the
drains couple to each other in a measurable amount, and that capacitance counts twice for the
differential swing, so the last column adds it once more to each drain for comparison with an
estimate to ground.

.. include:: wiring_table.rst

The drain lines add less to ground than the 15 fF a drain that was estimated. A third of what
they add lies between the two drains, where the lines and the crossing straps run side by side,
and for the oscillation dp then carries 17.0 fF, so its estimate was raised from 15 to 18 fF.
dn stays below its 15 fF, because its track already reaches past the pair row to the bank's
columns, and its stub to the crossing strap is shorter. xb runs about 190 um of met3 round the
buffer, against 100 um for xa, and its estimate was raised from 20 to 22 fF. The clock pin lies
on the buffer's own east edge, so clk carries almost no top-level wiring, and its 10 fF stands
for the route beyond the macro.

The whole macro, simulated from its extraction with no estimate, reads function_macro_tt
827.0 ppm in the .ci/run on a clean clone of commit b4dec78 (signoff/macro.toml). The function
row at tt on the extracted leaf blocks with the raised estimates reads 830.9 ppm in the same run. The osc bench's
supply current agrees within 0.01 mA between the two (9.03 and 5.58 mA on the macro, 9.04 and
5.59 mA on the leaf blocks). Before the buffer's extraction entered the leaf-block
configuration, the macro drew 0.17 mA more in both modes (commit 72d5bdf), so that difference
came from the buffer's own extracted capacitance and not from the top-level wiring.
