# Buffer duty cycle at ss_cold, attempt 3

Row: review_buffer_duty_ss_cold in signoff/pending, as in attempt 1 (buffer_duty_1.md).

## Change

On top of attempt 2, the gate column was moved to the axis end of its stretch of track and the
inv1 column to the outer end, to pull the two met4 columns apart. They ran about 1.1 um apart
over the height between the n and p rows, and their coupling acts as Miller capacitance on the
gate near the trip point.

## Result

signoff extract of the buffer: the coupling of gate_p to inv1_p went from 2.53 to 2.32 fF and
that of gate_n to inv1_n from 1.94 to 2.05 fF; inv1_p carried 12.41 fF and inv1_n 12.11 fF
against 12.52 and 12.05 fF. Most of the coupling sits at the devices (drain straps and gate
risers side by side in met2), not in the columns. The change was not simulated and not kept.
