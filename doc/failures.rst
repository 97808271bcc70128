Design failures
===============

Each failure met while designing, with its cause and the fix. Runs named here are scratch runs
of the loop bench on transistors unless a sign-off run is named.

Main crossing read at the parallel resonance
--------------------------------------------

At ss_cold in economy mode the loop reading took the zero-phase crossing at 607.3 MHz, where
the gain is 0.02, as the main one, and reported the real oscillation at 605.5 MHz as a spur of
+4 dB. The economy mode pulls the oscillation about 1500 ppm below f_s', which put the crossing
at f_p (about 1400 ppm above f_s') nearer to f_s'. The phase rises through zero at the parallel
resonance and carries no oscillation. The main crossing is now the one nearest f_s' among those
where the phase falls through zero, and every other crossing still counts as a spur candidate.

Full mode below unit loop gain at ss_hot
----------------------------------------

With 5.4 mA a side and RL near 65 ohm, the full-mode loop gain at ss_hot was 1.04 at code 0
and 0.98 at code 7. In full mode the gain tends to 2 RL / R_s' for a large gm, and at ss_hot the
low MIM corner raises R_s' by 27% while the low resistor corner lowers RL. The full-mode load
was raised to about 78 ohm and the current lowered to 4.5 mA a side, which keeps the drop near
0.35 V and lifts the ss_hot gain to 1.3. Economy keeps a third of the full current.

Lossy switch on the full-mode section
-------------------------------------

A narrow switch (about 90 ohm in series with the 400 fF section) was tried to damp the spurious
mode more than it delays the main one. It moved the full-mode spur up by 1.2 dB at ff_cold and
lowered the ss_hot gain, so the section went back to a switch scaled like the others.

Slow transients from a bank of unit capacitors
----------------------------------------------

The first load bank was built from 50 fF units, each with its own switch and keeper, which put
about 90 devices on the drains. The frequency benches then took about 10 minutes of CPU a
microsecond. Each bit is now one capacitor with one switch and keeper, scaled with the bit.
