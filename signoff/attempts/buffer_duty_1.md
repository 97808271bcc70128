# Buffer duty cycle at ss_cold, attempt 1

Row: review_buffer_duty_ss_cold in signoff/pending (review case E3). Every one of the 16
fixed-seed samples of the duty rows must lie within 45 to 55% at ss_cold in both modes, with a
spread near the schematic's (49.32 +- 0.53% in economy, 49.49 +- 0.58% in full mode).

Tried before this series, without success: wider track spacing and gaps, another track order,
three units in the second inverter, a larger third inverter, a transmission-gate delay in the
n path, four units in the first inverter. The layout of commit 3ec3a96 reads 48.81 +- 1.89%
in economy (44.97 to 51.90%) and 47.46 +- 2.40% in full mode (43.00 to 51.75%).

## Change

Every met3 track of the inverter rows ran the whole width of its row, so each inverter node
carried a track past every unit of its path. The tracks of the inverter rows are now cut to
the straps and gate risers that land on them (short_tracks in layout/draw.tcl, off for
osc_core), and each inverter net's met4 column stands where its tracks in the n and p rows
overlap. The gate tracks still ran out to the coupling MIMs.

## Result

signoff extract of the buffer: inv1_p 18.1 to 13.6 fF, inv1_n 17.2 to 13.8 fF, inv2_p 17.9 to
13.4 fF, inv2_n 16.0 to 12.8 fF of wiring.

`signoff sim signoff/bobreso.toml duty --corner ss_cold -j 2 --out build/duty_ss_cold_1`,
extracted buffer and core, 16 samples:

| Mode | Mean +- sigma (%) | Range (%) | Nominal (%) |
|---|---|---|---|
| economy | 48.84 +- 1.48 | 45.85 to 51.30 | 48.59 |
| full | 47.79 +- 1.96 | 44.19 to 51.34 | 48.39 |

Sample 1 in full mode stays below 45%, so the spacing was tightened in attempt 2.
