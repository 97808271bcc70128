# Loop window, attempt 1

Rows: loop_gain_econ (at least 2) and spurious_mode (at most -6 dB).

## What was built

- cross_pair: 400 um pair at 0.15 um; full-mode load about 78 ohm (four res_high_po strips
  with the mode pfet); economy segment about 92 ohm in series, shorted by a 600 um pfet in
  full mode.
- load_bank: 1.3 pF base a drain; binary steps of 50, 100 and 200 fF; C_full of 400 fF.
- tail_mirror: 4.5 mA a side in full mode and 1.5 mA in economy (225:1 and 75:1).
- series_cap: 1.75 pF a side.

## Figures

From `signoff sim signoff/bobreso.toml loop --corner tt,ss_cold,ss_hot,ff_cold`, on the
schematic, at the default code 0 unless stated.

| corner | economy loop gain | full loop gain | highest other crossing |
|---|---|---|---|
| tt | 1.31 | 1.72 | -7.83 dB (economy, code 0) |
| ss_cold | 1.40 | 2.30 | -6.70 dB (economy, code 0) |
| ss_hot | 1.08 | 1.28 | -8.69 dB (full, code 0) |
| ff_cold | 1.59 | 2.30 | -6.90 dB (economy, code 0) |

spurious_mode is met at every corner, code and mode, with 0.70 dB to spare. loop_gain_econ
is missed, with 1.08 at ss_hot as its worst figure, 2.7 dB short.

## What was changed on the way

Starting from the planning figures (5 mA and 1.67 mA a side, RL 65 ohm, RL + RL_e near
155 ohm), the economy gain at ss_hot was 1.20 and the full gain 1.00. Raising the economy
current to the budget's edge (2.0 mA) lifted the economy gain to 1.37 but moved the economy
spur to -5.3 dB at ff_cold. Moving current from full mode to a larger full-mode load kept the
full mode above unit gain at ss_hot. A lossy full-mode section was tried and made both rows
worse. The base was raised from 1.2 to 1.3 pF to keep the economy spur below -6 dB at ss_cold.

## Why the row is out of reach with this topology

With a drain capacitance C_d and load R, the main crossing gives
A = gm R / ((1 + gm R_s'/2)(1 + (w R C_d)^2)), and the spur A = gm R / (1 + gm R C_d / C_h).
With the spur at -6 dB, the best economy A is about 0.71 G / (2 (1 + k)), where
G = gm / (w C_h) and k = gm R_s' / 2. A loop gain of 2 then needs gm near 55 mS, two and a half times
what 1.5 mA gives at ss_hot (22 mS in block_cross_pair).
