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
