# Loop window, attempt 3

Rows: loop_gain_econ (at least 2) and spurious_mode (at most -6 dB).

Attempt 2 found the economy current to be the largest lever, and found it blocked by the
headroom of the full-mode tail at ss_cold. This attempt buys that headroom back at the pair and
spends it on current, up to the supply-current budget.

## What was built

- cross_pair: the pair is nfet_01v8_lvt, 400 um at 0.15 um. At equal current it sits about
  85 mV lower in gate voltage at ss, -40 C, so the sources rise by that much. The full-mode load
  is four 200 ohm strips with the mode pfet, about 50 ohm at tt.
- tail_mirror: 2.2 mA a side in economy and 5.2 mA in full (358 and 488 fingers against the
  reference's 3). The mode transmission gate is 10 um a half, and the triode device that sets
  the mirror drains is 7 um in place of 8 (see doc/failures.rst, "Cascode gate pumped by the
  swing" and "Full-mode tail at ss_cold").
- load_bank: base 1.5 pF a drain on the schematic, C_full 250 fF, steps unchanged. The drawn
  core carries about 200 fF more a drain, so the drawn base is 1.4 pF (see below).
- series_cap: unchanged.

Economy takes 2.2 / 5.2 = 0.42 of the full-mode core current. 2.4 mA in economy gave 1.54 at
ss_hot, but with 5.8 mA in full the tail left saturation by 25 mV at ss_cold, and with less full
current the ratio passes one half.

## Figures

From `signoff sim signoff/bobreso.toml loop --corner tt,ss_cold,ss_hot,ff_cold`, on the
schematic (transistors, AC), code 0:

| corner | economy loop gain | full loop gain | highest other crossing |
|---|---|---|---|
| tt | 1.75 | 1.68 | -7.58 dB |
| ss_cold | 1.91 | 2.37 | -6.73 dB |
| ss_hot | 1.45 | 1.15 | -8.21 dB |
| ff_cold | 1.84 | 2.21 | -7.34 dB |

On the extracted core of the release (bank base 1.4 pF, no cascode gate capacitors), from the
loop bench of `signoff run signoff/bobreso.toml` on a clean clone of commit 6168c90:

| corner | economy loop gain | full loop gain | highest other crossing |
|---|---|---|---|
| tt | 1.57 | 1.68 | -7.32 dB |
| ss_cold | 1.68 | 2.34 | -6.49 dB |
| ss_hot | 1.30 | 1.16 | -7.95 dB |
| ff_cold | 1.66 | 2.20 | -7.04 dB |

The schematic of this attempt at the hot crossings (scratch runs of the loop deck at code 0,
1.62 V, 125 C):

| crossing | economy loop gain | full loop gain |
|---|---|---|
| ff, res and cap low | 1.36 | 1.07 |
| ff, res and cap high | 1.20 | 1.87 |
| tt, res high, cap low | 1.41 | 1.52 |
| tt, res low, cap high | 1.37 | 1.55 |
| ss, res and cap high | 1.26 | 2.01 |

spurious_mode is met at every corner, code and mode, with 0.49 dB to spare on the extracted
core. loop_gain_econ is missed, with 1.30 at ss_hot on the extracted core (1.45 on the
schematic), and 1.05 at the worst hot crossing (ff, res and cap high) in a scratch run of the
extracted core.

## Why the row is out of reach here

The spur is bound at the cold corners, where gm is highest, and the economy gain at the hot
ones, where it is lowest. The economy gain ratio between ss_cold and ss_hot stays near 1.3
whatever the sizing, so a gain of 2 at ss_hot would need about 2.6 at ss_cold, where the drain
capacitance that holds the spur allows 1.9. Within the budget, the current cannot grow further:
economy draws about 5.4 mA at tt against 6, full about 11.6 mA against 13, and more full-mode
current costs the tail its headroom at ss_cold. The linear estimate of attempt 1 still puts a
gain of 2 at about 45 to 55 mS per device at ss_hot, against 33 mS here (block_cross_pair). What is left is a
change of bias, a tail current that rises with temperature so that gm stays flat, which is a
change of the plan and was not tried.
