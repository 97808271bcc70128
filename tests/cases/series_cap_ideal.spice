* Ideal stand-in for series_cap, 1.75 pF a side and 200 kohm pad bias
.subckt series_cap sp sn xa xb vss
cs_p sp xa 1.75p
cs_n sn xb 1.75p
rpad_a xa vss 200k
rpad_b xb vss 200k
.ends series_cap
