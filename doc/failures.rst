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

Frequency read from a still-moving envelope at ss_hot
-----------------------------------------------------

At ss_hot the loop gain is 1.28 in full mode and 1.08 in economy, so the envelope settles with
a time constant near a microsecond and to a much smaller economy swing (0.16 V peak to peak
against 0.52 V at tt). In the 1.1 us osc run the full-mode envelope still rose 0.95% across the
timed window, and the economy envelope, kicked above its settled swing, fell 1.6%, so no
economy frequency is given there. The cause is the low loop gain at ss_hot, and the
fix belongs to the next loop attempt. Longer runs would also serve, once the benches are
cheaper (the clock buffer takes about 60% of the transient time).

Economy kick above the settled swing
------------------------------------

A kick of 40 mA, then 24 mA, into Cm started the economy oscillator above its settled swing at
tt, so the envelope fell into the timed window (growth 0.77, then 0.94) and no frequency was
given. The economy kick is now 18 mA (about 8 V on Cm), below the settled swing at tt.

Settling bound tighter than the frequency needs
-----------------------------------------------

The settling rows first asked for an envelope flat within 0.5% across the timed window. At tt
the economy envelope still rose 1.04% while the frequency drifted 0.6 ppm between the halves of
the window, and a 19% rise of the swing after the kick moved the frequency by about 2 ppm. The
bound was set to 2% before the rows ever ran in CI, which still refuses any envelope that falls.
