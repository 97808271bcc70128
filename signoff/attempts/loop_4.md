# Loop window, attempt 4

Rows: loop_gain_econ (at least 2, out of reach after attempts 1 to 3), spurious_mode (at most
-6 dB), and the project's own least_code_gain_econ and least_code_gain_full (at least 1.3 over
the eight C_L codes, at every corner and crossing).

Attempt 3 left both modes starting with little margin at hot: on the extracted core of commit
183199e the least gain over the codes was 1.07 in economy and 1.09 in full mode at ss_hot, and
0.76 in economy at ff, 125 C, 1.62 V, res and cap high. This attempt adds a tail bias that
rises with temperature in economy mode, and maps it together with the other levers before
choosing.

## How the map was run

Every map run is a scratch copy of the loop bench (the same broken loop with two replica
cores, at C_L codes 0 and 7 only, 201 points from 602 to 610 MHz and 40 a decade from 100 MHz
to 20 GHz) on the extracted core of commit 183199e, with the candidate sizes written into that
netlist: resistor lengths, finger counts of the tail outputs and the sides of the bank
capacitors. The economy current was set by the reference into each core, in uA (20 uA gives
2.2 mA a side in that core). The spur of every mode is highest at code 0 and the gain least at
code 7 at every corner of the attempt-3 loop map, so the two codes bound the eight. With 201
points the full-mode gain reads up to 1% below the bench's 801. The scripts that wrote these
decks are not in the project.

## Economy current and code step

Least economy gain (code 7) with the steps at their attempt-3 size, a half and a quarter, and
the highest economy spur (code 0), against the economy reference:

| condition | code 7, steps x1 (20/26/32 uA) | steps x1/4 (20/26/32 uA) | spur dB (20/26/32 uA) |
|---|---|---|---|
| tt | 1.23 / 1.48 / 1.67 | 1.51 / 1.81 / 2.03 | -7.6 / -7.0 / -6.6 |
| ss_cold | 1.26 / 1.52 / 1.68 | 1.60 / 1.92 / 2.13 | -6.6 / -6.1 / -4.7 |
| ss_hot | 1.06 / 1.30 / 1.51 | 1.26 / 1.53 / 1.78 | -8.2 / -7.3 / -6.0 |
| ff_cold | 1.23 / 1.49 / 1.69 | 1.56 / 1.88 / 2.12 | -7.2 / -6.8 / -6.5 |
| ff, 125 C, 1.62 V, res and cap high | 0.77 / 1.00 / 1.15 | 0.99 / 1.27 / 1.48 | -8.0 / -7.3 / -5.1 |
| ff, 125 C, 1.62 V, res and cap low | 1.02 / 1.24 / 1.41 | 1.21 / 1.46 / 1.66 | -9.0 / -8.2 / -7.5 |
| tt, 125 C, 1.62 V, res high, cap low | 0.96 / 1.19 / 1.37 | 1.18 / 1.45 / 1.70 | -7.9 / -6.9 / -3.4 |
| tt, 125 C, 1.62 V, res low, cap high | 0.94 / 1.20 / 1.41 | 1.17 / 1.48 / 1.74 | -8.3 / -7.5 / -6.7 |
| tt, 27 C, res and cap high | 1.06 / 1.32 / 1.52 | 1.36 / 1.67 / 1.92 | -7.2 / -6.7 / -6.2 |

- The code step is the cheapest lever: a quarter of the step lifts code 7 by 20 to 30% and
  leaves the spur where it is, since the spur binds at code 0.
- Current pays at hot, but the spur with a low MIM rises steeply with it (-3.4 dB at 32 uA
  with res high and cap low). The window at 125 C is about 23 to 27 uA with res nominal.
- Cold needs no more than 20 uA, and the cold spur wants less (ss_cold -6.6 dB at 20 uA).

## Full-mode load and current

Full mode at hot is held down by degeneration (g_m R_s'/2 near 2), so its gain follows the load
and only weakly the current. Full-mode gain at codes 0 and 7, code-0 spur and drain level, with
the steps at a quarter (rf is the full-mode load against attempt 3 as written into the map, ft
the full-mode current, cf the C_full capacitance):

| candidate | ss_hot | ff, 125 C, 1.62 V, res and cap low | ss_cold spur | drain at tt, 125 C, 1.62 V, res high, cap low |
|---|---|---|---|---|
| attempt 3 | 1.16 / 1.15 | 1.10 / 1.09 | -6.4 dB | 1.18 V |
| rf 1.3 | 1.48 / 1.46 | 1.39 / 1.37 | -6.1 dB | 1.08 V |
| rf 1.4, ft 0.75 | 1.35 / 1.33 | 1.28 / 1.26 | -7.3 dB | 1.19 V |
| rf 1.5, ft 0.75, cf 0.7 | 1.46 / 1.44 | 1.39 / 1.36 | -6.8 dB | 1.17 V |
| rf 1.6, ft 0.7, cf 0.7 | 1.47 / 1.44 | 1.40 / 1.37 | -6.9 dB | 1.17 V |
| rf 1.8, ft 0.6 | 1.39 / 1.36 | 1.32 / 1.30 | -7.9 dB | 1.20 V |

A larger load at the same current takes the drains down and the tail out of saturation (the
full-mode tail margin was already -7 mV at tt, 125 C, 1.62 V, res high, cap low in attempt 3).
A larger load with less current holds the drop, lowers the full-mode spur and raises the hot
gain. The map's rf was computed with a wrong contact resistance of the strips: the strips it
wrote (4.95 um full-mode, 1.04 um economy) give 1.41 times the attempt-3 full-mode load and the
same economy load, and those are the lengths built.

## Tail bias

The economy reference must rise about a third from 27 to 125 C, hold near 20 uA at tt (the
economy supply current is 5.4 mA of 6 there), and may fall at cold. Candidates were simulated as
blocks over the fourteen conditions and scored against the table above:

- a flat reference: least code-7 gain 1.04 (ff, 125 C, res and cap high), then 1.22 to 1.25
  at the other hot conditions, with the steps at a quarter;
- a PTAT core from the difference of two gate voltages across a res_high_po, fed by a copy of
  iref, alone or with a share of iref: least 1.27 to 1.29 over the conditions other than ff,
  125 C, res and cap high, which stays near 1.07. The core follows the resistor corner, so it
  gives least exactly where the load resistor is high;
- the same core with a copy of iref subtracted (a knee): at most 0.01 better, with a knee
  temperature that moves 60 K over the resistor corner, so it was dropped;
- a constant-gm core in strong inversion: the current goes as 1/R^2, which puts the economy at
  36 uA with res low at 125 C, past the spur window, and at 15 uA with res high.

The PTAT core alone is built (cells/gm_bias.spice). Its output is switched off in full mode,
where the tail takes a 1:1 copy of iref, because a share that rises at hot lowers the full-mode
drains (design review B2) and full mode gains little from current.

## Combined map

The chosen load (rf 1.5, ft 0.75, cf 0.7 as written into the map), economy reference from the
PTAT core scaled to 21.5 uA at tt, steps at a quarter and an eighth, base x1 and x0.95. Economy
code 0 / code 7 / spur, then full code 0 / code 7 / spur:

| condition | steps 1/4 | steps 1/8, base x0.95 |
|---|---|---|
| tt | 1.74 / 1.65 / -7.4, 1.98 / 1.93 / -7.6 | 1.85 / 1.81 / -6.9, 2.06 / 2.04 / -7.0 |
| ss_cold | 1.51 / 1.41 / -7.1, 2.48 / 2.39 / -6.8 | 1.63 / 1.58 / -6.5, 2.61 / 2.58 / -6.2 |
| ss_hot | 1.72 / 1.65 / -7.1, 1.46 / 1.44 / -8.1 | 1.81 / 1.78 / -6.6, 1.51 / 1.50 / -7.6 |
| ff_cold | 1.60 / 1.49 / -7.4, 2.39 / 2.31 / -7.3 | 1.72 / 1.66 / -6.8, 2.51 / 2.48 / -6.7 |
| ff, 125 C, 1.62 V, res and cap high | 1.22 / 1.13 / -7.8, 1.86 / 1.79 / -8.1 | 1.32 / 1.27 / -7.2, 1.96 / 1.93 / -7.6 |
| ff, 125 C, 1.62 V, res and cap low | 1.59 / 1.54 / -8.1, 1.39 / 1.36 / -8.8 | 1.68 / 1.65 / -7.6, 1.43 / 1.42 / -8.3 |
| tt, 125 C, 1.62 V, res high, cap low | 1.41 / 1.34 / -7.6, 1.72 / 1.69 / -7.8 | 1.51 / 1.47 / -7.1, 1.80 / 1.78 / -7.3 |
| tt, 125 C, 1.62 V, res low, cap high | 1.69 / 1.60 / -7.4, 1.74 / 1.69 / -8.4 | 1.81 / 1.76 / -6.8, 1.81 / 1.79 / -7.9 |
| tt, 27 C, res and cap high | 1.49 / 1.39 / -7.3, 2.23 / 2.15 / -7.4 | 1.61 / 1.56 / -6.7, 2.34 / 2.31 / -6.8 |
| ss, -40 C, 1.62 V, res and cap low | 1.82 / 1.76 / -7.3, 1.65 / 1.63 / -7.1 | 1.91 / 1.88 / -6.8, 1.70 / 1.69 / -6.6 |

The base at x0.95 brings the full-mode spur at ss_cold to -6.2 dB, so C_full was set back to
0.85 of attempt 3 to hold it.

## What was built

- cells/gm_bias.spice: input diode on iref; in full mode a 1:1 copy of iref, in economy mode the
  PTAT core's current, into the tail mirror's reference.
- cross_pair: full-mode strips 4.95 um (four in parallel, about 90 ohm), economy strips 1.04 um
  (about 155 ohm in all in economy).
- tail_mirror: xmb 291 fingers, xmcb 31, so full mode carries 3.9 mA a side at tt.
- load_bank: base 25.54 um (1.33 pF), steps 6.25, 12.5 and 25 fF, C_full 210 fF.

The economy reference was first set to 21.5 uA at tt. On the schematic the economy tail then
left saturation at tt, 125 C, 1.62 V, res high, cap low (cascode margin -17 mV), so it was set
to 20.4 uA (2.25 mA a side), which gave +59 mV there and 23 mV at ss, -40 C.

## After the first cut

- The economy reference was first set to 21.5 uA at tt from the PTAT core alone. The economy tail
  then left saturation at 125 C (cascode margin -17 mV at tt, 125 C, 1.62 V, res high, cap low
  on the schematic, -108 mV at ss_hot at 31 uA), because the cascode gate follows the reference.
  It is now about half a copy of iref plus the PTAT core, 21.7 uA at tt (2.4 mA a side).
- With iref open the wide PTAT device leaked into the reference at 125 C. The PTAT path is now
  opened by the pin itself and a clamp holds the reference at vss (doc/failures.rst).
- A second share, iref times a resistor less a gate voltage over another resistor, rises with
  res high, with temperature and at ff, where the PTAT core falls short. Built on the drawn core
  (commit 8a11078) it lifted the least economy gain over the codes to 1.50 at ff and
  1.52 at ss, 125 C, 1.62 V, res and cap high, but took the economy tail 30 to 86 mV out of
  saturation at the res-high hot crossings and the spur to -5.75 dB at ss, 125 C, res and cap
  high. Between the gain and the headroom there is no window at ss, 125 C, res high, since both
  bind near 22 uA, so the share was removed.
- Wider cascodes and a resistor under vtri were tried for the full-mode headroom at ss, 125 C,
  1.62 V, res high and lost margin (doc/failures.rst).

## Figures on the extracted core

The eleven crossings, from make crossings on commit e8f903d (doc/crossings_tables.rst):

| crossing | least economy gain | least full gain | highest spur | tail margin full / economy |
|---|---|---|---|---|
| ss, -40 C, 1.62 V, res and cap high | 1.64 | 2.41 | -6.47 dB | 20.0 / 26.5 mV |
| ss, -40 C, 1.62 V, res and cap low | 1.80 | 1.64 | -7.07 dB | 24.0 / 27.7 mV |
| ff, 125 C, 1.62 V, res and cap low | 1.43 | 1.38 | -8.39 dB | 47.1 / 56.3 mV |
| ff, 125 C, 1.62 V, res and cap high | 1.15 | 1.85 | -7.65 dB | 43.3 / 55.1 mV |
| ss, 125 C, 1.62 V, res and cap high | 1.23 | 1.94 | -6.79 dB | -23.2 / 49.7 mV |
| tt, 27 C, res and cap high | 1.50 | 2.25 | -6.90 dB | 40.0 / 45.9 mV |
| tt, 27 C, res and cap low | 1.69 | 1.55 | -7.55 dB | 42.7 / 47.3 mV |
| tt, -40 C, 1.62 V, res high, cap low | 1.68 | 1.99 | -7.10 dB | 25.4 / 29.6 mV |
| tt, 125 C, 1.62 V, res high, cap low | 1.36 | 1.73 | -7.53 dB | 13.6 / 51.1 mV |
| tt, -40 C, 1.62 V, res low, cap high | 1.85 | 2.09 | -7.08 dB | 27.2 / 31.3 mV |
| tt, 125 C, 1.62 V, res low, cap high | 1.48 | 1.73 | -7.54 dB | 43.5 / 55.5 mV |

The locked corners are in the README's results, from the clean-clone CI run it names.

Economy takes 2.3 / 3.9 = 0.58 of the full-mode core current at tt. A third would need about
1.3 mA a side in economy, where the map above gives a code-7 gain near 1.1 at tt (extrapolated
from 20 to 26 uA), so the ratio closest to a third that holds the starts is kept.

loop_gain_econ stays out of reach: 1.49 at ss_hot on the extracted core of this attempt's first
cut (commit b02a3b1, loop bench), against 1.30 in attempt 3.

## Later change in full mode

The full-mode tail left saturation at ss, 125 C, 1.62 V with res and cap high, so gm_bias now takes
about two fifths of the full-mode reference from the supply through a res_high_po, with the flat
copy of iref cut to 0.63 (doc/failures.rst). The economy path is unchanged. On the extracted core
of commit fedd8bb (README run) loop_gain_econ reads 1.58 at ss_hot and 1.58 to 1.74 over the
corners, the least economy gain over the codes 1.55 to 1.70 and the least full-mode gain 1.47 to
2.40.
