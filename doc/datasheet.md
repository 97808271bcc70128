# Bobreso datasheet

Bobreso is a 600 MHz series-resonance FBAR oscillator for SKY130. It holds its frequency to the
off-die resonator's compound series resonance, f_s' = 606.431 MHz with the drawn 1.75 pF series
capacitors, from -40 to 125 C and over 1.62 to 1.98 V.

Every figure here comes from the schematic (transistors, kit passives, estimated wire loads),
simulated by `signoff run signoff/bobreso.toml` on a clean clone of commit 26aa485, unless it
names another run. The core is not drawn yet, so no figure comes from an extracted layout, and
the Verilog-A model does not exist yet, so no figure comes from the model.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Reference current | 20 uA into iref |
| Resonator | mBVD, C0 = 5.3 pF, Rm = 1 ohm, Q = 2000 at 600 MHz, with 0.5 nH and 0.2 pF per pin |
| Output load | 50 fF |
| C_L code | 0 (default) to 7, 50 fF a step on each drain |

## Main figures

| Figure | Value | Where | Source |
|---|---|---|---|
| Output frequency against f_s', full mode | -312 to -940 ppm | ss_hot to ff_cold; not settled at ss_cold | schematic |
| Oscillation against f_s', economy mode | -1490 ppm (tt), -2158 ppm (ff_cold) | not settled at ss_cold and ss_hot | schematic |
| Supply pushing, full mode | 38 to 60 ppm/V | tt, ss_hot, ff_cold | schematic |
| Span over -40 to 125 C, full mode | 59 ppm | tt | schematic |
| Broken-loop gain, economy mode, code 0 | 1.08 to 1.59 | ss_hot to ff_cold | schematic |
| Highest other zero-phase crossing | -6.70 dB | ss_cold, economy, code 0 | schematic |
| Start-up growth, cycles 280 to 300 over 20 to 40 | 1.05 to 2.41 | ss_hot to ff_cold | schematic |
| Duty cycle | 49.3 to 51.4% | every corner and 16 mismatch samples at tt | schematic |
| Supply current at 1.8 V, 27 C | 10.05 mA full, 3.96 mA economy | tt | schematic |
| R_s' and f_s' of the network, computed against ngspice | 0.074%, 3.7 ppm | ss_cold (worst) | schematic |
| Integration warp at a 5 ps step | 20 to 23 ppm below a 2.5 ps step | tt, `make warp` | schematic |

## Curves

![Broken-loop gain and phase at tt, code 0, both modes](loop_gain.png)

The broken-loop gain |A|^2 peaks at the compound series resonance, where the phase of A falls
through zero. The other zero-phase crossing lies near 1 GHz in economy mode and 1.9 GHz in full
mode. Near 5 GHz the full-mode gain rises to about -5 dB where the bond wires resonate with the
series capacitors, but the phase there is near -100 degrees.

![Differential drain swing after the kick at tt](drain_swing.png)

The kick charges Cm below the settled swing, so the envelope grows into the timed window of 200
cycles, where the frequency is read.

## Known limits of this release

- The economy loop gain is 1.08 at ss_hot, against the required 2 (doc/loop_window.rst).
- At ss_hot the economy oscillation settles slowly to a small swing, and at ss_cold the
  full-mode envelope is still rising in the timed window, so those frequencies are not given.
- At ss_cold the full-mode tail leaves saturation by about 21 mV at the bottom of the swing.
