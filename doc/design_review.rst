Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working by hand
calculation on linear half-circuit estimates. A second reading of the plan and the specification
added three cases (S1 to S3). Every finding is answered below by a change to the circuit, the
bench or the measurement, and by the run or test that covers it. "Built" says whether that run
or test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - R1
     - Economy loop gain of 2 and a spurious-mode margin of 6 dB at every C_L code cannot both be
       met with one drain load, and fall about 3 dB short with one load for each mode.
     - high
     - Each mode has its own load (an economy segment shorted by a pfet in full mode, and a
       C_full section switched in by the mode pin). The window is mapped on transistors before
       any block is polished. No window exists, so the spur and an economy gain above 1 come
       first at every corner, and both rows go through three recorded attempts.
     - loop bench at every corner, every code and both modes; doc/loop_window.rst;
       signoff/attempts
     - yes
   * - R2
     - The passive corners sat on the favourable side of both loop rows.
     - high
     - ss_hot takes res and cap low and ff_cold res and cap high.
     - the locked corners in loop and startup
     - yes
   * - R3
     - Growth divided by the kick read a healthy oscillator as 0.002 to 0.7, and the kick fell
       below ngspice's default vntol.
     - high
     - The growth is the envelope over cycles 280 to 300 over that of cycles 20 to 40, counted
       by crossings after the kick. The deck sets vntol to 1 nV.
     - test_measure (growing envelope with a fast pedestal); startup at every corner
     - yes
   * - R4
     - A loop broken at one gate stays closed through the resonator and reads A/(2-A).
     - high
     - Both gates are broken together and driven antiphase from one floating source.
     - test_loop_macromodel (A of 1.2, 1.9 and 2.5 read as A squared); loop bench
     - yes
   * - R5
     - With body effect, a 0.61 V drop on RL puts both tails in triode at ss_cold and latches
       the pair.
     - high
     - The pair is a low-threshold device, which lifts the sources by about 85 mV, and the
       full-mode drop is about 0.36 V at tt. The least tail vds - vdsat at the bottom of the
       full-mode swing is 16 mV at ss_cold. At tt, 125 C, 1.62 V with res high and cap low it
       is -7 mV, which stays open.
     - headroom bench (schematic) in make crossings, row tail_headroom
     - yes
   * - R6
     - The pad nodes touch only capacitors, so the operating point is singular.
     - high
     - series_cap holds each pad at vss through about 200 kohm of res_high_po.
     - every frequency bench prints v(xa) and v(xb) from its operating point
     - yes
   * - R7
     - The package moves the series resonance by about -183 ppm, and a model without it
       loses most of its 200 ppm.
     - medium
     - The computed f_s' is the network value. Every bench wraps the resonator in the same
       package subcircuit.
     - transformer at every corner; the model rows once the model exists
     - partly
   * - R8
     - The trapezoidal rule lowers a 606 MHz resonance by 121 ppm at a 10 ps step.
     - medium
     - Every frequency bench uses the trapezoidal rule with a step of at most 5 ps.
     - make warp (osc at 2.5 and 5 ps)
     - yes
   * - R9
     - Economy pulling reaches -1400 to -3000 ppm.
     - medium
     - The economy load is chosen from the loop map, and the window is budgeted with economy
       pulling up to 1600 ppm. The first cut pulls -1490 ppm at tt and -2158 ppm at ff_cold,
       inside the 3000 ppm row but past that budget.
     - osc and tempco in economy at every corner
     - yes
   * - R10
     - The planned CI runs reached 27 minutes on 8 cores.
     - medium
     - Benches are sized in simulated time, and CI's wall time and each bench's CPU time are
       recorded in the README.
     - one whole CI run, timed
     - yes
   * - R11
     - A pair sized for gm/Id carries about 2 pF per drain and leaves the economy gain below 1.
     - high
     - The pair is 400 um wide at minimum length, sized for gm per drain capacitance.
     - block_cross_pair at ss_hot; loop in economy at ss_hot, code 0
     - yes
   * - R12
     - CI on a 2-core machine. The first whole circuit took 365 CPU-minutes (48 minutes on 8
       cores), about three hours on two cores, past CI's two-hour limit, before the drawn core
       and the model add their runs. Each oscillator cost about 370 CPU-seconds a simulated
       microsecond, and the runs took 1.1 us because a fixed kick lands far from a settled swing
       that varies with the corner.
     - high
     - Each run starts near its own settled swing, found by short pilot runs from the operating
       point, so the timed window moves to 100 ns, and every run uses KLU. The whole CI is held to
       200 CPU-minutes and 30 minutes on 8 cores. It took 130 CPU-minutes and 18 minutes with the
       drawn core.
     - the timed CI run recorded in the README, with its 2-core estimate
     - yes
   * - S1
     - A dying oscillation passes the frequency rows, because a frequency read from a set
       initial amplitude changes little while the amplitude decays over microseconds.
     - high
     - Each run starts below the settled amplitude, and no frequency is printed unless the
       envelope over the timed window exceeds the one just after the start and its two halves
       agree within 2%. An economy run at tt started above its settled amplitude read a
       growth of 0.77 and a flatness of -1.1%, and gave no frequency.
     - rows settled_full, flat_full, settled_econ and flat_econ of the osc bench; test_post
     - yes
   * - S2
     - The bench reads one pass A through the pair, while the specified loop gain is A
       squared.
     - high
     - The bench finds the zero-phase crossings of A and reports the square of its magnitude
       for both rows and in the window map.
     - loop bench; test_loop_macromodel
     - yes
   * - S3
     - A plain replica gate hides the negative input conductance of a degenerated gate, so
       the spur reads low.
     - high
     - Each drain of the broken core carries a whole replica core with its own sources,
       resonator and loads, and that replica carries a third. A scratch run with plain gates
       (sources at AC ground) in place of the replica read the economy spur 0.9 dB low at
       ff_cold (-7.83 against -6.90 dB at code 0) and 1.1 dB low at tt.
     - loop bench
     - yes

Review of the changed core
--------------------------

The third loop attempt changed the pair to a low-threshold device, raised the tail currents to
2.2 and 5.2 mA a side, shortened the full-mode load, resized the bank and widened the tail's
mode switch. One reviewer who had no part in it was given the specification and the changed
cells alone (commit e20719b, with 1.8 pF on each cascode gate at the time) and asked for failing
cases. The reviewer ran the loop bench at the locked corners and at tt at -40 and 125 C, the
tail mirror bench at ss_cold, and transients of its own on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - C1
     - The economy loop gain stays below 2 at every locked corner, 1.45 at ss_hot, and falls
       to 1.16 at code 7 there.
     - high
     - None in this release. The reviewer's proposal, a larger economy load, was mapped in
       attempt 2 and lowered the gain, because the drain pole dominates. The row stays pending
       after three attempts.
     - loop bench; signoff/attempts
     - yes
   * - C2
     - The full-mode gain fell with the shorter load. At ff, 125 C, 1.62 V with res and cap low
       it is 1.065 at code 0 and 0.995 at code 7, so the full mode cannot start at code 7
       there.
     - high
     - Not mended. The load is bound by the tail's headroom at ss_cold, where the least margin
       is 16 mV. On the extracted core the same case reads 1.085 at code 0 and 1.022 at code 7
       (scratch loop runs). The case is kept as row full_starts of crossings/bobreso.toml at
       code 0. The economy mode failed the same test at code 7 at 125 C then (B3).
     - make crossings
     - yes
   * - C3
     - Switched from economy to full while running, the uncharged capacitor on vcasb shared
       charge with vcas. At ss_cold the tail current fell to a few microamperes for about 20 ns
       and clk stopped for 57 ns, and at ff_cold the current overshot to twice its value.
     - medium
     - Both cascode gate capacitors were removed. The wider mode switch alone holds vcasb, and
       the full-mode tail margin at ss_cold rose from 5 to 17 mV without them. The mode pin is
       a static strap, as the datasheet states.
     - headroom bench in make crossings
     - yes
   * - C4
     - Economy draws 0.42 of the full-mode core current (2.31 and 5.46 mA at ss_cold), not about
       a third.
     - low
     - Kept, because the economy gain needs the current and more full-mode current costs the
       tail its headroom. The datasheet states the ratio.
     - block_tail_mirror
     - yes

Step 4: a bias that holds gm
----------------------------

The fourth loop attempt adds gm_bias, which makes the economy tail current rise with temperature,
and trades full-mode current for load (signoff/attempts/loop_4.md). Before it was built, one
reviewer who had no part in it read the plan and the attempt-3 figures and found five cases
(B1 to B5). After the design was chosen, another reviewer was given the specification and the
changed cells alone (commit b02a3b1's cells, before the PTAT mirror's pull-off in full mode) and
ran transients, operating-point sweeps over 270 conditions and fixed-seed mismatch on the
schematic, but no loop or frequency run (D1 to D5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - B1
     - A bias that holds gm at its tt value lowers the cold current, so the upper economy codes
       and startup_model fall at tt and the cold corners.
     - high
     - The economy reference is about half a copy of iref and half the PTAT core, so it falls
       only to 18.8 uA at ss_cold against 21.7 uA at tt, and the code step is an eighth of
       attempt 3's. The least economy gain over the codes is 1.64 at ss_cold and 1.69 at tt on
       the extracted core (README run).
     - loop bench at every corner (rows least_code_gain_econ and least_code_gain_full);
       model_startup at every corner; make crossings
     - yes
   * - B2
     - A share that rises at hot drops the full-mode drains, and puts the tail in triode at tt,
       125 C, 1.62 V, res high, cap low and at ss_hot, also on a switch to full mode while hot.
     - high
     - The share is off in full mode, where the tail takes a 1:1 copy of iref. Full mode takes
       its margin from a load 1.41 times larger with 0.75 of the current, which holds the drop.
       On the extracted core the full-mode tail keeps 13.6 mV at tt, 125 C, 1.62 V, res high,
       cap low and 40.9 mV at ss_hot (make crossings and the README run).
     - headroom bench on the extracted core, both modes, at every corner (rows tail_headroom_full
       and tail_headroom_econ) and in make crossings; benches/mode_switch.sp
     - yes
   * - B3
     - A constant-gm core whose resistor follows the load corner gives almost nothing at ff,
       125 C, 1.62 V, res and cap high, code 7.
     - high
     - The PTAT core built follows 1/R and gave 35.4 us of economy start-up at code 7 there. A
       share that follows the pair's headroom now gives at most 18.4 us at every crossing at
       codes 0 and 7 (doc/failures.rst).
     - loop_4.md map; loop and model_startup_codes in make crossings (fast_hot_high)
     - yes
   * - B4
     - With iref open, a share that does not come from the iref branch runs the core at a swing
       where the core-off detector cannot decide.
     - medium
     - Every current of gm_bias is copied from the pin's own device. The PTAT path is opened by
       an nfet gated by the pin, and a clamp pulls the reference to vss while the pin is low,
       because leakage of the wide PTAT device otherwise reached 7.9 uA of tail at ss_hot.
     - bias_startup rows bias_open_reference and bias_open_tail at every corner;
       benches/iref_open.sp (make review-cases on commit 58f3e49, extracted core: with the pin
       open, clk rests at 0 V and the IP draws 0.39 mA at slow_cold_high and 0.48 mA at
       fast_hot_high, the clock buffer's own bias; once connected, 3.9 and 7.1 mA at
       slow_cold_high)
     - yes
   * - B5
     - A start-up bench with the oscillating core takes microseconds a run, and with iref present
       it passes a self-biased block that rests at zero.
     - medium
     - The bias start-up bench ramps the supply over gm_bias and the tail mirror alone, with the
       tails at DC, over 1 us and 200 us, in both modes, with iref present and open. It reads
       the reference and the PTAT core's own branch, whose rows fail when the core rests at zero
       (planted fault ptat_open). gm_bias has no self-biased loop, since the PTAT core is fed by a
       copy of iref.
     - bias_startup at every corner; fault ptat_open
     - yes
   * - D1
     - Switched from economy to full while running, vcasb (held at vss in economy) shares
       charge with vcas through the mode switch, so vcas falls from 0.94 to 0.60 V, and the tail
       overshoots to 7.0 mA a side against 4.0 mA settled at tt (ss, 125 C, 1.62 V, res and cap
       high: a cascode 215 mV out of saturation). The PTAT mirror also took tens of ns to turn
       off.
     - medium
     - A pfet now pulls the PTAT mirror off at once in full mode. The vcasb charge sharing is
       not mended: the mode pin is a static strap, as the datasheet states. On the extracted
       core at tt, 125 C, 1.62 V, res high, cap low the oscillation goes on through the switch,
       from 0.29 V of economy drain swing to 0.37 V 700 ns later and still growing, while the
       sources dip to 0.20 V during the switch against 0.27 V settled (make review-cases on
       commit 5f8fcc1).
     - benches/mode_switch.sp (make review-cases), outside CI
     - yes
   * - D2
     - Full mode at ss, 125 C, 1.62 V, res high: the sources dip to 0.24 V at the settled swing
       and the cascodes leave saturation by 26 mV on the schematic. The locked corners and the
       ten crossings did not hold this case.
     - medium
     - Added as the crossing slow_hot_high. Wider cascodes and a resistor under vtri were tried
       and lost margin on the extracted core (doc/failures.rst). A share of the full-mode
       reference from the supply, which falls with res high and at 1.62 V, now leaves 38.5 mV
       there on the extracted core (make crossings on commit 480f2b0).
     - headroom bench in make crossings (slow_hot_high) and in CI at the locked corners
     - yes
   * - D3
     - Switched from full to economy while running, the tail falls to 56% of its economy value
       for about 80 ns while the PTAT node slews; the oscillation survives.
     - low
     - None, since the mode pin is a static strap.
     - none beyond the reviewer's run
     - no
   * - D4
     - The full-mode copy of iref in gm_bias has no cascode, so the tail current moves about
       26%/V with the supply at ss, -40 C, res high (18%/V on average over the corners).
     - low to medium
     - Not mended in this step. Its effect on the frequency is the supply pushing row, which
       push measures at every corner in CI.
     - push bench (pushing_full)
     - yes
   * - D5
     - Economy takes about 0.58 of the full-mode core current at tt, not about a third.
     - low
     - Kept. A third would need about 1.3 mA a side in economy, where the map gives a code-7
       gain near 1.1 at tt (signoff/attempts/loop_4.md). The datasheet states the ratio.
     - bias_startup operating point at tt (itail_op figures)
     - yes

Supply share of the full-mode reference
---------------------------------------

The full-mode tail left saturation at slow_hot_high (D2), so gm_bias now takes about two fifths
of the full-mode reference from the supply through a res_high_po, and a smaller copy of iref
(doc/failures.rst). One reviewer who had no part in it was given the specification and the
changed cells of commit 11e0523, and ran DC sweeps of gm_bias with the tail mirror on the
schematic, bias start-up, push, loop, headroom and mode-switch runs. Push at ss_hot and ff_cold
read 56.9 and 88.9 ppm/V, the loop at ff, -40 C, 1.98 V, res and cap low kept its spur at
-7.07 dB, and the mode switch at slow_hot_high kept oscillating. Push at the crossings, tempco,
the iref_open deck and mismatch of the share were not run in the review. F3 was found by make
crossings on commit 11e0523.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - F1
     - A partial reference switches the whole supply share in. From about 1 uA on the pin the
       sense node falls and the full-mode tail carries 3.3 mA at tt, 1.62 V (45% of its
       nominal 7.3 mA), so below 20 uA the full-mode tail follows iref in its flat part alone.
       Between 1 and 2 uA at 1.98 V the share and the clamp both conduct.
     - medium
     - Not mended. The pin takes the 20 uA reference, and the datasheet says that the full-mode
       tail scales with it in 0.63 of its current. Listed in signoff/pending.
     - the reviewer's DC sweep of iref from 0 to 20 uA (not in the project)
     - no
   * - F2
     - With iref open at 125 C the share's enable pfet, gated from a sense node a threshold below
       vdd, still passed 6.5 to 8.7 uA at ff, res low, which the clamp sank.
     - low
     - The enable is gated from the sense node restored to the rails by two inverters, and is
       6 um at L 1. The same sweep on the mended cells reads 0.04 uA through it.
     - bias_startup (open-pin rows) in CI and in make crossings
     - yes
   * - F3
     - Halfway up a 200 us supply ramp with iref open, in full mode at ff, 125 C, the share put
       1.25 uA into the reference and the tail carried 352 uA (fast_hot_low, make crossings on
       commit 11e0523), while the four locked corners passed.
     - high
     - The mend of F2. The tail carries at most 0.05 uA with iref open at every crossing (make
       crossings on commit 58f3e49).
     - bias_startup in make crossings
     - yes


Step 5: the drawn buffer and the macro
--------------------------------------

Before the clock buffer and the macro were drawn, the step-4 design (commit b8ca6f2) was read
for the cases that drawing them would raise (E1 to E5). E4 concerns the array of the later
compensation step and is answered there. E5 is mended in a later step; this step only measures
it and states it in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - E1
     - cells/bobreso.spice instantiated wire_loads, a set of ideal capacitors, which LVS of the
       macro refuses.
     - high
     - cells/bobreso.spice holds osc_core, clock_buffer and their wiring alone. The estimated
       loads are in cells/wire_loads.spice, which only the leaf-block configurations include,
       and the bench fixture places them on the top-level nets. The macro's configuration
       gives an empty wire_loads, since its extraction holds the drawn wiring. The osc bench
       at tt printed the same values before and after the move (scratch runs on commits
       bdfd0fd and af6999e). Each estimate is set beside the drawn wiring in
       doc/extraction.rst, and dp and xb were raised.
     - LVS of the macro in signoff/macro.toml
     - yes
   * - E2
     - The buffer's locked row runs 16 samples at each of four corners. With the three-instance
       block deck a scratch configuration took 229 s on 8 cores and 19 CPU-minutes.
     - medium
     - signoff/clock_buffer.toml runs the lean deck benches/buffer_duty.sp, which drives only
       the economy-swing instance, at a 20 ps step (make warp-block_clock_buffer moved the
       duty cycle by 0.04 points at ss_cold against 5 ps). Alone, the configuration took 36 s
       and about 1.1 CPU-minutes (helper run on commit 89afdf6).
     - the CPU time of each configuration and bench in the README
     - yes
   * - E3
     - Once drawn, the buffer's coupling and trip nets carry wiring capacitance, which moves
       each path's trip point and delay. The economy duty cycle already reached 48.2% over the
       16 samples, and the buffer's inverter unit sets most of the spread.
     - medium
     - The two inverter paths sit either side of the trip replica in short rows of their own,
       with three units in each first inverter, and the tracks of the inverter rows are cut to
       their own devices (11 to 13 fF a node, against 16 to 18 fF in the first drawing). Each
       path's columns follow its own tracks, so the paths are no longer exact mirrors. At tt,
       ss_hot and ff_cold every duty row holds. At ss_cold the 16 samples read economy 48.78 +-
       1.67% and full 47.77 +- 1.22%, whose mean less three sigma (43.8% and 44.1%) misses
       45%, with a spread two to three times that of the same buffer as a schematic, so the
       duty row under mismatch is missed there and the case stays open in signoff/pending (signoff/attempts/buffer_duty_1.md to buffer_duty_5.md).
     - buffer_duty_mismatch on the extraction at every corner (signoff/clock_buffer.toml); the
       whole IP's duty rows at tt in CI; ss_cold by `signoff sim signoff/bobreso.toml duty
       --corner ss_cold` on the layout of commit e18f27f
     - partly
   * - E5
     - Switched from economy to full while running at ss, -40 C, 1.62 V, res and cap high, the
       supply current fell from 4.5 to about 1.3 mA for a few ns, the drain swing nearly died
       and clk stopped for about 30 ns (scratch run on commit b8ca6f2, buffer schematic).
     - medium
     - Mended in a later step. The mode-switch deck now saves clk, switches to full at 400 ns
       and back to economy at 1200 ns, and prints the longest gap and the shortest pulse of clk
       after each switch. On the drawn core and buffer of commit 58f3e49 the switch to full
       leaves a gap of 1.47, 3.94, 1.07 and 2.49 ns at tt, ss_cold, ss_hot and ff_cold, and its
       shortest pulse is 0.41 ns at ff_cold (0.60 to 0.64 ns elsewhere), against a half period
       of 0.82 ns. At tt, 125 C, 1.62 V, res high, cap low the gap is 1.17 ns and the shortest
       pulse 0.65 ns. The switch back to economy leaves at most 1.07 ns and at least 0.80 ns at
       every one of them. The same deck with the buffer as a schematic (commit 6c7dfb0) read
       gaps of 12.6, 30.4 and 18.6 ns at tt, ss_cold and ff_cold, since the drawn buffer, with
       three units in its first inverters and the coupling MIM's top plate on the gate, follows
       a smaller swing. The datasheet states what a switch does.
     - the mode-switch runs of make review-cases (crossings/review.toml at the locked corners,
       crossings/bobreso.toml at res_high_cap_low_hot), outside CI
     - yes
