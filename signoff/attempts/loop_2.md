# Loop window, attempt 2

Rows: loop_gain_econ (at least 2) and spurious_mode (at most -6 dB).

Attempt 1 left the economy gain at 1.08 at ss_hot with the spur at -6.70 dB at ss_cold. This
attempt took together the levers that raise economy gm per unit of drain and source capacitance,
and mapped each on transistors: the gain at ss_hot, the spur at ss_cold and ff_cold (and tt).

## How the levers were mapped

Scratch runs of the loop deck cut to code 0 in both modes (the code with the least drain
capacitance, which carries the worst spur and the economy row), with the same cells, corners and
AC sweep as benches/loop.sp. At the four corners they gave the loop bench's attempt-1 figures to
the third digit. For each candidate the bank base was set by bisection to the smallest side whose
economy spur stays at or below -6.4 dB over ss_cold, ff_cold, ss_hot and tt, so that every
candidate is compared at the same spur margin. The scripts of those runs are not kept in the
project.

## Figures

Economy gain at ss_hot, code 0, with the spur held at -6.4 dB (schematic, transistors, AC):

| Lever | Economy gain at ss_hot | Full gain at ss_hot | Full-mode source at ss_cold |
|---|---|---|---|
| attempt 1 (1.5 mA economy, 4.5 mA full, 400 um) | 1.105 | 1.29 | 0.334 V |
| economy 2.0 mA, full 5.4 mA, RL scaled to the drop | 1.324 | 1.18 | 0.306 V |
| economy 2.2 mA, full 5.6 mA, full RL as attempt 1 | 1.402 | 1.41 | 0.246 V |
| economy 2.2 mA, full 5.6 mA, RL scaled to the drop | 1.378 | 1.15 | 0.300 V |
| the same with a 300 um pair | 1.446 | 1.12 | 0.284 V |
| the same with a 500 um pair | 1.333 | 1.09 | 0.330 V |
| the same with a 600 um pair | 1.289 | 1.19 | 0.321 V |
| the same with the pair at L 0.18 | 1.404 | 1.11 | 0.293 V |

Source-node capacitance, economy at 2.2 mA, bank base fixed at 26.69 um:

| Case | Economy gain at ss_hot | Worst economy spur |
|---|---|---|
| tail mirror as drawn in the schematic | 1.378 | -6.77 dB |
| full-only cascode removed (its drain no longer on the source node) | 1.316 | -8.06 dB |

With attempt 1's currents, an ideal tail (no capacitance) gave 0.987 at ss_hot and moved the
worst spur from -6.70 to -8.67 dB at the same base. At equal ss_hot gain it is worth about
1.6 dB of spur, which is the ceiling of any cut of the tail's capacitance.

The economy load alone was tried both ways at 1.5 mA. A larger RL_e lowered the gain
(1.083 to 1.060 and 0.898), because the drain pole dominates. A smaller RL_e with a smaller
base stayed on the same curve of gain against spur as attempt 1.

## Result

The economy current is the largest lever, about 8.5% of economy gain for each dB of spur
margin, and a narrower pair helps a little in economy but costs full-mode gain. Every step of
current lowers the full-mode source level at ss_cold, because the full-mode drop grows and the
pair needs more gate voltage. At 2.2 mA with the full-mode load scaled to the drop, the source
sits 34 mV below attempt 1, where the tail already left saturation by 21 mV at the bottom of
the swing. So the best candidate of this attempt, 1.38 to 1.45 at ss_hot, is not buildable
without more headroom at the sources, and loop_gain_econ stays missed.
