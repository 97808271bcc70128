# Buffer duty cycle at ss_cold, attempt 5

Row: review_buffer_duty_ss_cold in signoff/pending, as in attempt 1 (buffer_duty_1.md).

## Change

The layout of attempt 2 with the tracks of the inverter rows packed closer still: 0.45 um
apart instead of 0.6 um, and 0.5 um of extra gap under inv1 instead of 1.0 um.

## Result

signoff extract: inv1_p 12.17 fF and inv1_n 11.67 fF of wiring (12.52 and 12.05 fF in
attempt 2), the other inverter nodes 0.4 to 0.6 fF less.

`signoff sim signoff/bobreso.toml duty --corner ss_cold -j 2 --out build/duty_ss_cold_5`,
16 samples:

| Mode | Mean +- sigma (%) | Range (%) | Nominal (%) |
|---|---|---|---|
| economy | 48.72 +- 1.34 | 46.30 to 51.22 | 48.69 |
| full | 48.20 +- 1.53 | 45.02 to 51.03 | 48.53 |

The economy spread fell and the full-mode one rose, and the lowest full-mode sample came 0.24
points nearer the 45% limit than in attempt 2. With 16 samples a sigma is known to about 20%,
so the two layouts do not differ, and attempt 2 was kept for its margin.
