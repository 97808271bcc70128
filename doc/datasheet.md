# Bobreso datasheet

Bobreso is a 600 MHz series-resonance FBAR oscillator for SKY130. It holds its frequency to the
off-die resonator's compound series resonance, f_s' = 606.431 MHz with the drawn 1.75 pF series
capacitors, from -40 to 125 C and over 1.62 to 1.98 V. A mode pin selects the full mode, for the
lowest phase noise, or the economy mode, which takes 0.56 of the full-mode core current at tt. In
economy mode the tail current rises with temperature, from a bias block that adds a PTAT current
and a share that follows the pair's headroom to a sixth of the reference, so the start-up loop
gain holds at 125 C and with the resistor high. In full mode the bias block
takes part of the reference from the supply through a resistor, so the full-mode current falls
where the load resistor is high and the supply low, which keeps the tail in saturation.

The IP is one drawn macro, bobreso, of 296.1 by 392.1 um. It places the drawn core (pair, series
capacitors, load bank, bias block and tail mirror) and the drawn clock buffer, and draws the gate
crossing, the drain lines into the buffer and the pins. Every figure below comes from
`signoff run signoff/bobreso.toml` in the .ci/run on a clean clone of commit b4dec78
(2026-12-22), on the C-only extractions of the core and the buffer, with estimated loads for the
top-level wiring between them (cells/wire_loads.spice, each at or above the drawn macro's own
wiring, doc/extraction.rst). The Source column of the table says where each figure comes from:
the extracted core, the extracted core and buffer, a schematic, or the Verilog-A model, whose
parameters are taken from the pair, the tail mirror and the extracted core at each corner
(doc/model.rst). In the same run the whole drawn macro, simulated from its own extraction, reads
the output clock 827.0 ppm from f_s' at tt (signoff/macro.toml, function_macro_tt), against
830.9 ppm on the extracted blocks with the estimated wiring.

## Pins

Every pin is labelled on metal at the macro's edge, as the LEF abstract (build/layout/bobreso.lef)
gives it.

| Pin | Direction | Layer | Side | Function |
|---|---|---|---|---|
| vdd | supply | met4 | west | 1.62 to 1.98 V |
| vss | ground | met4 | west | |
| full | input | met4 | west | static strap: 1 selects full mode, 0 economy mode |
| iref | input | met4 | south | 20 uA reference current, sunk by the pin; left open, every tail is off |
| cl[2:0] | input | met4 | north | static strap: C_L code, 6.25 fF a step on each drain; 0 is the default |
| xa | analog | met3 | west | resonator terminal, behind the on-die C_s |
| xb | analog | met3 | east | resonator terminal, behind the on-die C_s |
| clk | output | met3 | east | CMOS clock into 50 fF |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Reference current | 20 uA into iref |
| Resonator | mBVD, C0 = 5.3 pF, Rm = 1 ohm, Q = 2000 at 600 MHz, with 0.5 nH and 0.2 pF per pin |
| Output load | 50 fF |
| C_L code | 0 (default) to 7 |
| Core current at tt | 2.24 mA a side in economy (1.72 to 2.72 mA over the corners), 3.98 mA in full (3.33 to 3.99 mA) |
| Area | 116,100 um2 (macro, 296.1 by 392.1 um), of which osc_core 93,834 um2 and the clock buffer 7,432 um2 |

## Specification

Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 125 C, res
and cap low) and ff_cold (1.98 V, -40 C, res and cap high). The supply current rows hold at tt,
and the mismatch rows over 16 fixed-seed samples at tt, where they are met. The duty row under
mismatch is missed at ss_cold (known limits).

<!-- specification table: written by doc/spec_table.py -->
| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| output clock frequency against the computed f_s', full mode, typical | at most 3000 | 830.94 | ppm | tt | extracted core and buffer | met |
| output clock frequency against the computed f_s', full mode | at most 3000 | 1309.2 | ppm | ss_cold | extracted core and buffer | met |
| oscillation frequency against the computed f_s', full mode | at most 3000 | 1311.5 | ppm | ss_cold | extracted core and buffer | met |
| oscillation frequency against the computed f_s', economy mode | at most 3000 | 2272.5 | ppm | ss_cold | extracted core and buffer | met |
| supply pushing over 1.62 to 1.98 V, full mode | at most 500 | 93.038 | ppm/V | ss_cold | extracted core and buffer | met |
| frequency span over -40 to 125 C, full mode | at most 1000 | 132.95 | ppm | ss_cold | extracted core and buffer | met |
| frequency span over -40 to 125 C, economy mode | at most 1000 | 189.02 | ppm | ss_cold | extracted core and buffer | met |
| broken-loop gain at the zero-phase crossing nearest f_s', economy mode, default C_L code | at least 2 | 1.5941 |  | ss_cold | extracted core | missed |
| highest broken-loop gain at any other zero-phase crossing, both modes, every C_L code | at most -6 | -6.4639 | dB | ss_cold | extracted core | met |
| model: 90% of settled amplitude after a 100 uV differential kick, economy mode | at most 20 | 13.764 | us | ss_hot | model, parameters from the extracted core | met |
| transistors: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.6656 |  | ss_hot | extracted core and buffer | met |
| output duty cycle under fixed-seed mismatch, full mode | at least 45, at most 55 | 51.289 | % | tt sample 12 | extracted core and buffer | met |
| output duty cycle under fixed-seed mismatch, economy mode | at least 45, at most 55 | 48.27 | % | tt sample 16 | extracted core and buffer | met |
| output duty cycle, full mode | at least 45, at most 55 | 48.535 | % | ss_cold | extracted core and buffer | met |
| output duty cycle, economy mode | at least 45, at most 55 | 48.852 | % | ss_cold | extracted core and buffer | met |
| supply current at 1.8 V, 27 C, full mode | at most 13 | 9.0354 | mA | tt | extracted core and buffer | met |
| supply current at 1.8 V, 27 C, economy mode | at most 6 | 5.5931 | mA | tt | extracted core and buffer | met |
| model frequency against the transistors, full mode | at most 200 | 34.532 | ppm | ss_hot | model and transistors, extracted core and buffer | met |
| model frequency against the transistors, economy mode | at most 200 | 120.88 | ppm | ff_cold | model and transistors, extracted core and buffer | met |
| computed R_s' against an ngspice AC sweep of the network | at most 1 | 0.07413 | % | ss_cold | series capacitors, schematic | met |
| computed f_s' against an ngspice AC sweep of the network | at most 50 | 3.678 | ppm | ss_cold | series capacitors, schematic | met |
| Leeson estimate from .noise of the opened loop, 100 kHz offset, full mode | at most -125 | -148.07 | dBc/Hz | ss_cold | extracted core and buffer, estimate from .noise | met (stretch) |
| envelope over the timed window over that just after the kick, full mode | at least 1 | 1.0148 |  | ss_cold | extracted core and buffer | met |
| envelope change between the halves of the timed window, full mode | at least -2, at most 2 | 0.78478 | % | ss_hot | extracted core and buffer | met |
| envelope over the timed window over that just after the kick, economy mode | at least 1 | 1.0344 |  | ss_hot | extracted core and buffer | met |
| envelope change between the halves of the timed window, economy mode | at least -2, at most 2 | 1.0419 | % | ss_hot | extracted core and buffer | met |
| least broken-loop gain over the eight C_L codes, economy mode | at least 1.3 | 1.5346 |  | ss_cold | extracted core | met |
| least broken-loop gain over the eight C_L codes, full mode | at least 1.3 | 1.4844 |  | ss_hot | extracted core | met |
| reference and tail current at the end of a 1 us supply ramp over their operating point, full mode | at least 0.95 | 1 |  | tt | bias block and tail mirror, schematic | met |
| reference and tail current at the end of a 1 us supply ramp over their operating point, economy mode | at least 0.95 | 0.99998 |  | tt | bias block and tail mirror, schematic | met |
| reference and tail current at the end of a 200 us supply ramp over their operating point, full mode | at least 0.95 | 1 |  | tt | bias block and tail mirror, schematic | met |
| reference and tail current at the end of a 200 us supply ramp over their operating point, economy mode | at least 0.95 | 1 |  | tt | bias block and tail mirror, schematic | met |
| PTAT core's own branch current at the end of a 1 us supply ramp over its operating point | at least 0.95 | 1 |  | tt | bias block and tail mirror, schematic | met |
| PTAT core's own branch current at the end of a 200 us supply ramp over its operating point | at least 0.95 | 1 |  | tt | bias block and tail mirror, schematic | met |
| time for the reference and tail currents to reach 95% of their final value, 1 us ramp | at most 2 | 1.4186 | us | ss_cold | bias block and tail mirror, schematic | met |
| time for the reference and tail currents to reach 95% of their final value, 200 us ramp | at most 210 | 192.72 | us | ss_cold | bias block and tail mirror, schematic | met |
| largest reference current with iref open, either ramp | at most 2 | 0.11299 | uA | ss_hot | bias block and tail mirror, schematic | met |
| largest tail current with iref open, either ramp | at most 1 | 0.047696 | uA | ss_hot | bias block and tail mirror, schematic | met |
| least vds - vdsat of the full-mode tail devices over the settled swing | at least 0 | 0.029214 | V | ss_cold | extracted core and buffer | met |
| least vds - vdsat of the economy-mode tail devices over the settled swing | at least 0 | 0.034045 | V | ss_cold | extracted core and buffer | met |
| output duty cycle, mean and three sigma over 16 fixed-seed mismatch samples, full mode | at least 45, at most 55 | 51.839 | % | tt, 3sigma of 16 samples | extracted core and buffer | met |
| output duty cycle, mean and three sigma over 16 fixed-seed mismatch samples, economy mode | at least 45, at most 55 | 46.93 | % | tt, 3sigma of 16 samples | extracted core and buffer | met |
| supply current at rest, no kick, 1.8 V, 27 C, full mode | at most 13 | 9.3727 | mA | tt | extracted core and buffer | met |
| supply current at rest, no kick, 1.8 V, 27 C, economy mode | at most 6 | 5.931 | mA | tt | extracted core and buffer | met |
| model: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.5881 |  | ss_hot | model, parameters from the extracted core | met |
<!-- end of specification table -->

The drawn blocks and the macro have their own configurations, and each ends SIGNOFF PASS in the
same run, with zero DRC errors in Magic and KLayout and LVS matched. signoff/osc_core.toml also
meets spurious_mode_drawn and catches its planted fault. signoff/clock_buffer.toml holds the
buffer alone to a duty cycle of 45 to 55% at the economy drain swing over 16 samples at each
corner (45.81% at worst). signoff/macro.toml also passes the LEF check and meets
function_macro_tt. doc/extraction.rst compares schematic and extracted figures of the attempt-3
core, and the estimated top-level wiring with the drawn macro's.

## Full and economy modes

The economy mode trades phase noise and swing for current. The table below sets the two modes
side by side at each corner. The core current is the drain current of one pair device at the
operating point, from the model bench's run of the pair, bias block and tail mirror schematics.
The supply current and the drain swing come from the osc bench on the extracted core and
buffer, over the timed window, and the drain swing is the peak of v(dp) - v(dn). The
phase noise is the noise bench's estimate in each mode, from the opened loop and the carrier on
the extracted core and the flicker corner of the schematics. Only the full-mode figure has a
row (the stretch row above). The same bench prints the economy figures, and no row judges them.

<!-- mode table: written by doc/modes_table.py -->
Figures from the .ci/run on a clean clone of commit b4dec78.

| Corner | Core current a side, full (mA) | Core current a side, economy (mA) | Core current a side, economy over full | Supply current, full (mA) | Supply current, economy (mA) | Supply current, economy over full | Drain swing, full (V) | Drain swing, economy (V) | Phase noise at 100 kHz, full (dBc/Hz) | Phase noise at 100 kHz, economy (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.98 | 2.24 | 0.56 | 9.04 | 5.59 | 0.62 | 0.661 | 0.466 | -149.9 | -139.1 |
| ss_cold | 3.33 | 1.72 | 0.52 | 7.34 | 4.17 | 0.57 | 0.576 | 0.317 | -148.1 | -131.3 |
| ss_hot | 3.99 | 2.72 | 0.68 | 8.86 | 6.40 | 0.72 | 0.579 | 0.540 | -148.2 | -141.7 |
| ff_cold | 3.94 | 1.95 | 0.49 | 9.32 | 5.30 | 0.57 | 0.696 | 0.398 | -149.8 | -134.8 |

At tt the economy mode takes 0.56 of the full-mode core current and 0.62 of the full-mode supply current. For that it gives up 10.8 dB of phase noise at 100 kHz and 29% of the drain swing.

The terms of the phase-noise estimate in each mode:

| Corner | Flicker corner, full (kHz) | Flicker corner, economy (kHz) | White floor at 100 kHz, full (dBc/Hz) | White floor at 100 kHz, economy (dBc/Hz) | Loaded Q, full | Loaded Q, economy |
|---|---|---|---|---|---|---|
| tt | 174 | 99 | -154.3 | -142.1 | 658 | 262 |
| ss_cold | 174 | 95 | -152.4 | -134.2 | 475 | 133 |
| ss_hot | 161 | 109 | -152.3 | -144.9 | 760 | 382 |
| ff_cold | 205 | 108 | -154.7 | -138.0 | 529 | 163 |
<!-- end of mode table -->

Most of the phase noise that the economy mode gives up comes from its loaded Q, which is less
than half that of the full mode at every corner. In the noise bench at tt of the same run, the
white floor of the economy mode lies 12.2 dB above that of the full mode. The loaded Q (262
against 658) accounts for 8.0 dB of it, the smaller carrier (0.450 against 0.651 V) for 3.2 dB
and the input noise for 1.2 dB. The economy mode's lower flicker corner takes 1.4 dB back.

The phase noise is an estimate, not a periodic noise analysis, which ngspice does not have. It
is Leeson's formula over the white noise of a .noise run of the opened loop at the zero-phase
crossing, with the loaded Q from the phase slope of the same loop and the carrier from a short
transient of the oscillator, each in the mode that it estimates. The flicker term multiplies it
by (1 + f_c/f_m), where f_c is the frequency at which the 1/f drain noise of one pair device
meets its white drain noise, from a .noise run of the pair, bias block and tail mirror
schematics at the bias of that mode. The poly load resistors make their full thermal noise in
the loop run (a lone res_high_po reads 1.000 of 4kTR in both modes). In the noise bench at tt on
the same run they give 10% of the output noise in full mode and 5.8% in economy.

## Curves

![Broken-loop gain and phase at tt, code 0, both modes](loop_gain.png)

The broken-loop gain |A|^2 peaks at the compound series resonance, where the phase of A falls
through zero. The other zero-phase crossing lies near 1.1 GHz in economy mode and 2 GHz in full
mode.

![Differential drain swing after the start at tt](drain_swing.png)

Each run starts a few percent below its own settled swing, found by short pilot runs from the
operating point, so the envelope is flat well before the timed window of 200 cycles.

![Drains and clock at tt](waveforms.png)

![Frequency against temperature and supply](frequency.png)

The frequency of each corner at -40, 27 and 125 C (tempco bench) and, in full mode, at 1.62,
1.8 and 1.98 V (push bench), as offsets from the computed f_s'. Both benches take a 20 ps step,
at which the trapezoidal rule reads every frequency about 480 ppm low, (omega h)^2 / 12, so the
curves give the span and the pushing. The osc bench gives the absolute offsets at 7 ps, where the
same warp is 59 ppm.

![Start-up of the economy mode from a 100 uV kick, model and transistors, tt](startup.png)

Over the 580 ns of the transistors' start-up run the model grows at nearly the same rate. The
model then runs on to its settled swing, which it reaches 90% of 8.9 us after the kick at tt.

![Layout of the macro: osc_core, with the clock buffer east of it](bobreso_layout.png)

## Known limits of this release

- The economy loop gain at code 0 is below the required 2 at every locked corner (1.59 at worst,
  at ss_cold), after three recorded attempts and a fourth with the bias block (signoff/attempts).
- The model's drain swing is 36 to 47% below that of the transistors, so it serves frequency
  and start-up time but not amplitude.
- The mode pin is a static strap. Switched from economy to full while running, clk holds one
  level for up to 3.9 ns at ss_cold and gives one pulse as short as 0.41 ns at ff_cold (gaps of
  1.1 to 2.5 ns and pulses of 0.60 to 0.64 ns at the other corners, against a half period of
  0.82 ns). A switch from full to economy leaves every half period between 0.80 and 1.07 ns.
  Logic clocked by clk should be held in reset across a switch to full mode (mode-switch runs of
  make review-cases on commit 58f3e49, doc/design_review.rst, E5).
- The duty row under fixed-seed mismatch is met at tt and missed at ss_cold. There the drawn
  buffer spreads the whole IP's duty cycle over 16 samples two to three times as far as its
  schematic does: 48.78 +- 1.67% in economy and 47.77 +- 1.22% in full mode, whose mean less
  three sigma is 43.8% and 44.1%, below 45% (signoff sim signoff/bobreso.toml duty --corner
  ss_cold on the layout of commit e18f27f; review case E3).
- The economy supply current at rest reads 5.93 mA at tt against the 6 mA limit. It read
  5.78 mA with the buffer's schematic before the buffer was drawn, whose tail and first
  inverters grew while it was drawn (doc/failures.rst).
- The full-mode tail current follows the supply, because two fifths of its reference come from
  the supply through a resistor and the copy of iref has no cascode: at tt it rises from 7.3 to
  8.8 mA over 1.62 to 1.98 V, about 53%/V (DC sweep of the bias block and tail mirror schematics
  in the review of the supply share). The supply pushing row holds its effect on the frequency.
- The full-mode tail scales with iref in 0.63 of its current only. From about 1 uA on the pin the
  supply share is switched in whole, so a partial reference gives about half the nominal
  full-mode tail (doc/design_review.rst, F1).
