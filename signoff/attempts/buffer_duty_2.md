# Buffer duty cycle at ss_cold, attempt 2

Row: review_buffer_duty_ss_cold in signoff/pending, as in attempt 1 (buffer_duty_1.md).

## Change

On top of attempt 1, the gate tracks no longer run out to the coupling MIMs. The column on
each top plate stops just above the MIMs, and a short met3 jog takes the gate to its own column
between the first inverters. With every track of the inverter rows short, the tracks were
brought closer: 0.6 um apart instead of 1.2 um, and 1.0 um of extra gap under inv1 instead of
2.5 um. That lowers the p rows by about 6 um, which shortens every met4 column between the n
and p rows by as much.

## Result

signoff extract of the buffer (wiring per node, fF):

| Node | Commit 3ec3a96 | Attempt 1 | Attempt 2 |
|---|---|---|---|
| gate_p / gate_n | 22.6 / 19.8 | 20.7 / 19.7 | 17.8 / 17.4 |
| inv1_p / inv1_n | 18.1 / 17.2 | 13.6 / 13.8 | 12.5 / 12.1 |
| inv2_p / inv2_n | 17.9 / 16.0 | 13.4 / 12.8 | 11.0 / 10.7 |
| inv3_p | 18.1 | 15.6 | 12.4 |
| clk | 26.4 | 22.5 | 18.3 |

Whole IP on the extracted buffer and core, 16 fixed-seed samples:

| Run | Mode | Mean +- sigma (%) | Range (%) | Nominal (%) |
|---|---|---|---|---|
| ss_cold (build/duty_ss_cold_2) | economy | 48.78 +- 1.67 | 45.43 to 51.51 | 48.70 |
| ss_cold (build/duty_ss_cold_2) | full | 47.77 +- 1.22 | 45.26 to 49.56 | 48.53 |
| tt (build/duty_tt_2) | economy | 50.13 +- 0.86 | 48.77 to 51.99 | 50.01 |
| tt (build/duty_tt_2) | full | 50.24 +- 0.78 | 49.02 to 51.49 | 50.02 |
| ss_hot (build/duty_ss_hot_2) | economy | 50.88 +- 0.72 | 49.92 to 52.38 | 50.73 |
| ss_hot (build/duty_ss_hot_2) | full | 50.86 +- 0.64 | 49.90 to 52.12 | 50.72 |
| ff_cold (build/duty_ff_cold_2) | economy | 49.88 +- 0.98 | 48.21 to 51.99 | 49.76 |
| ff_cold (build/duty_ff_cold_2) | full | 49.98 +- 0.88 | 48.42 to 51.20 | 49.71 |

The runs were `signoff sim signoff/bobreso.toml duty --corner ss_cold -j 2 --out
build/duty_ss_cold_2` and the same at the other corners. Every sample at ss_cold now lies within 45 to 55% in
both modes, with 0.26 points of margin in full mode and 0.43 in economy. The spread is still two
to three times the schematic's (0.53 and 0.58 points). At tt the four duty rows are met, and the
3-sigma rows read 47.57 to 52.70%. The tt spread rose from 0.68 and 0.49 points (commit
3ec3a96) to 0.86 and 0.78, and at ff_cold the economy spread reads 0.98 points against at most
0.81 before. Every duty row at ss_hot and ff_cold is met.

`signoff sim signoff/bobreso.toml idd --corner tt` reads idd_rest_econ 5.930 mA (limit 6 mA) and
idd_rest_full 9.363 mA, as before, since the devices did not change.

`signoff run signoff/clock_buffer.toml -j 2` ends SIGNOFF PASS (42 s). Alone at the economy
drain swing the buffer reads 48.45 +- 1.11% at ss_cold (45.81 to 49.61%, 16 samples), 49.67 +-
0.46% at tt, 50.30 +- 0.60% at ss_hot and 49.50 +- 0.38% at ff_cold. At ss_cold this lean bench
spread by 0.98 points on the layout of commit 89afdf6, with 46.89% as the lowest of its 64
samples, so alone the buffer reads slightly worse while the whole IP reads better.
`signoff run signoff/macro.toml --only drc,lvs,lef -j 2` passes.
