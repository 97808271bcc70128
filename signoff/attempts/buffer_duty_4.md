# Buffer duty cycle at ss_cold, attempt 4

Row: review_buffer_duty_ss_cold in signoff/pending, as in attempt 1 (buffer_duty_1.md), and the
supply current idd_rest_econ (5.93 mA at tt against its 6 mA limit).

## Change

The layout of attempt 2 with two units instead of three in each first inverter (xminv1, nf 2
in layout/clock_buffer.tcl and the third unit taken out of cells/clock_buffer.spice). The first
inverters sit at their trip point and draw static current, so one unit less on each path would
lower the supply current. The shorter wiring of attempt 2 was expected to make up for the
weaker first stage.

## Result

signoff extract: inv1_p 12.28 fF and inv1_n 11.76 fF of wiring.

`signoff sim signoff/bobreso.toml duty --corner ss_cold -j 2 --out build/duty_ss_cold_3`,
16 samples:

| Mode | Mean +- sigma (%) | Range (%) |
|---|---|---|
| economy | 48.45 +- 1.72 | 46.44 to 51.83 |
| full | 48.31 +- 1.68 | 43.70 to 51.36 |

One full-mode sample falls to 43.70%, so the three units stay. The supply current was not run.
