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
a time constant near a microsecond and to a much smaller economy swing (0.16 V peak of the
differential drain voltage, about 0.31 V peak to peak, against 0.52 V peak at tt). In the 1.1 us osc run the full-mode envelope still rose 0.95% across the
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

Economy mode dead at 125 C off the locked corners
-------------------------------------------------

The first crossings run (``make crossings`` on the first cut) found the economy loop gain below
1 at all four crossings at 125 C and 1.62 V with tt or ff transistors, 0.74 at ff with res and
cap high, while the locked ss_hot read 1.08. At 125 C the economy gm is about 22 mS at every
process, and the pair's output conductance rises from ss to ff, which lowers the economy load
from 130 to 117 ohm. The economy current went from 1.5 to 2.2 mA a side (loop attempt 3), which
lifted the worst hot crossing to 1.20, and the case is kept as a row of crossings/bobreso.toml.

Cascode gate pumped by the swing
--------------------------------

With 2.2 and 5.8 mA a side, a full-mode transient at ss_cold ran at 7 to 10 mA of supply current
in place of 12 mA, and the full-only mirror's drain sat near 10 mV. The cascode gate vcasb is fed
from vcas through the mode transmission gate, whose 1 um halves both conduct weakly at ss,
-40 C, 1.62 V. The source swing, coupled through the cascode's Cgd, pumped vcasb about 150 mV
below vcas, which starved the full-only segment. The gate halves are now 10 um, after which
the same run drew 12.2 mA. A 1.8 pF MIM on each cascode gate was tried as well. It did not
improve the tail margin, and a review found that, switched from economy to full while running,
the uncharged vcasb capacitor shared charge with vcas and stopped the clock for about 57 ns, so
the capacitors were taken out again.

Full-mode tail at ss_cold
-------------------------

The first cut left the full-mode tail out of saturation by 21 mV at the bottom of the swing at
ss_cold. More current made it worse, since the source dips by about 0.24 V at 5.8 mA. The pair
is now a low-threshold device, which lifts the sources by about 85 mV, the full-mode current is
5.2 mA, and the mirror's triode device went from 8 to 7 um, so that the mirror and the cascode
share what is left. A 0.9 us full-mode transient at ss_cold, settled within 0.3%, gave a least
margin of 17 mV (scratch run on the schematic, with the 1.4 pF bank base of the drawn core).

Economy gain lost to the drawing
--------------------------------

The first extraction of the drawn core lowered the economy loop gain by 17 to 21% against the
schematic (1.20 against 1.45 at ss_hot) and raised the spur margin by about 0.45 dB. Each drain
carries about 115 fF of wiring, the crossed gate's wiring adds about 60 fF, and Magic counts the
junction perimeter of every finger. Drain-to-source coupling (35 fF a side) and the
source-to-source wiring (24 fF) cost 1 to 3% each. The bank base went from 1.5 to 1.4 pF to give
back the drain capacitance, which brought the spur back to -6.6 dB and the economy gain at
ss_hot to 1.30 on the extracted core.

Model read the economy mode 600 ppm low
---------------------------------------

The first model took its load and drain capacitance from a single-ended drain probe, with the
opposite drain at AC ground. In the running oscillator the drains swing in antiphase, so the
Miller capacitance between them and the crossed gate load each drain about twice as much as in
that probe. At tt the model oscillated 594 ppm below the transistors in economy mode, and its full
mode beat at 47 MHz (sidebands 37 dB down). The drain probe is now differential, with both pads
at AC ground, which brought the model within 62 to 209 ppm of the transistors (scratch refits of
the model from the probes of ``signoff sim signoff/bobreso.toml model`` at each corner).

Output conductance lumped into the load
---------------------------------------

With the differential drain probe the model still read 62 to 209 ppm below the transistors, over
the limit of 200 ppm at ss_cold in full mode, and its pad reactance was 5 to 9 ohm less negative.
The pair's output conductance sat half in the load and half in the source conductance. The real
g_ds carries the drain swing into the source node, which neither place does. The model now has
g_ds of its own, from the pair's operating point, between drain and source. This brought the pad
reactance error to 0 to 5.5 ohm and the frequency to within 11 to 103 ppm of the transistors
(``signoff sim signoff/bobreso.toml model --corner tt,ss_cold,ss_hot,ff_cold``, one corner a
run). A gate-source capacitance (0.2 and 0.4 pF) and a lossy bank branch at the drains were tried
on the way and moved the frequency by at most 8 ppm, so the model holds neither.

Economy tail out of saturation at 125 C after the PTAT share
------------------------------------------------------------

The first gm_bias fed the economy reference from its PTAT core alone, at 21.5 uA at tt. On the
schematic the economy cascode then sat 17 mV out of saturation at tt, 125 C, 1.62 V, res high,
cap low, and 108 mV out at ss_hot, where the PTAT core gave 31 uA (scratch headroom runs of the
economy mode, and the headroom bench on the schematic). The cascode gate vcas is set by a copy of
the reference, so it rises with the economy current, about 9.5 mV per uA, while the larger drop
on the load takes the sources down. The economy reference is now half a copy of iref and half the
PTAT core, 20.4 uA at tt, which gave +50 mV at ss_hot and +50 mV at the res-high hot crossing on
the extracted core.

Wider cascodes took margin away
-------------------------------

Both cascodes were widened by half to lower their vdsat at 125 C. On the extracted core the
full-mode margin at tt, 125 C, 1.62 V, res high, cap low fell from +14.6 to -25.5 mV, and at
ss_cold from 20 to 7.5 mV. At L 0.18 the vdsat is set mostly by velocity saturation and barely
follows the width, while the lower gate voltage lifts the mirror nodes and takes the drain-source
voltage from the cascode. The cascodes went back to 38 and 31 fingers.

Resistor under vtri follows the resistor corner
-----------------------------------------------

The triode device that sets vtri rises 35 mV from 27 to 125 C. A res_high_po in its place moved
with the resistor corner instead: +24 mV at ss, 125 C with res high and -44 mV at ss_hot with res
low (operating points of the tail mirror), which would move the binding device from cascode to
mirror without adding margin. The triode device stays.

Open iref pin leaked into the tail at 125 C
-------------------------------------------

With iref open, the first gm_bias let about 21 nA of leakage from the wide PTAT device into the
reference, which the tail multiplied to 7.9 uA at ss_hot (bias start-up bench, schematic). The
PTAT path is now opened by an nfet on the pin itself, and a clamp pulls the reference to vss
while the pin is low, which left 0.05 uA. A pfet in the PTAT mirror's supply, gated from the iref
copy, was tried first: 4 um long enough to cut the leakage also limited the working current to
14.7 uA at ss_cold, and at 20 um it no longer cut the leakage.

Strip resistance in the lever map
---------------------------------

The lever map wrote the load strips' lengths from a contact resistance of 24 ohm, where a
5.73 um res_high_po strip has about 74 ohm of heads at tt (251 ohm at 3.15 um, 184 ohm at
1.96 um). The strips the map called 1.5 times the full-mode load give 1.41 times, and the same
economy load. The built strips are the ones the map simulated, so its figures stand.

Pull-up drawn as an nfet
------------------------

The layout script chose the device type of a gm_bias unit from its name, and xmsense_p did not
match the pfet pattern, so it was drawn as an nfet inside the pfet row. Magic's DRC found the
diffusion spacing to the n-well and LVS a missing pfet. The script now lists it with the pfets.

Full-mode tail at ss, 125 C with res high
-----------------------------------------

At slow_hot_high (ss, 125 C, 1.62 V, res and cap high) the full-mode cascode sat 23 mV out of
saturation (headroom bench on the extracted core of commit b8ca6f2). The sources dipped to
0.249 V, and the cascode needed a vdsat of 0.152 V and the mirror 0.088 V, so the stack had
10 mV to share between them. At ss_hot, with the same current but res low, the sources dip only
to 0.381 V: the resistor corner moves the drop and the swing on the full-mode load by about
130 mV, and the mirror already sits at its weak-inversion vdsat.

We mapped the levers on scratch copies of the headroom deck, with the sizes written into the
extracted netlist of commit b8ca6f2 (least margin of the full-mode cascode and mirror at
slow_hot_high, in mV):

============================================ ======= ======
Change                                       Cascode Mirror
============================================ ======= ======
none                                         -22.6   29.6
cascodes and xmd 1.5 times as wide           -26.7   39.1
cascodes and xmd twice as wide               -29.0   45.8
cascodes, xmd and xmcref at L 0.15           -11.8   32.6
xmt 9 um                                     12.1    10.0
pair 1.5 times as wide                       7.2     35.8
iref 5% low                                  8.6     32.7
iref 8% low                                  29.5    33.7
iref 12% low                                 59.8    34.2
============================================ ======= ======

- Wider cascodes lose even with xmd scaled along. Their vdsat falls by 17 to 28 mV, but the
  mirror drains rise by 12 to 20 mV, and the mirror's current rises with its drain, which takes
  the sources down by as much.
- xmt only moves margin between mirror and cascode. At 9 um the ss_cold mirror would fall from
  20 to about 5 mV.
- The pair at 1.5 times the width lifts the sources by 34 mV, at a drain and source capacitance
  that the economy gain and the spur can't spare.
- The full-mode current is by far the strongest lever, about 8 mV of cascode margin per percent
  at this crossing. At ss_cold, 12% less current left the mirror at 19.8 mV, because vtri and the
  dip of the mirror drains fall together. A flat cut would cost the full-mode gain at ss_hot
  (least 1.46), so the current must fall only where the resistor is high or the supply low.

The fix is a share of the full-mode reference taken from vdd through a res_high_po
(cells/gm_bias.spice), about two fifths of it at tt, with the flat copy of iref cut from 1:1 to
0.63:1 so that the tt current holds. The share falls by about 30% at slow_hot_high, which takes
the full-mode current there down by about 10%. At ss_hot the resistor and the supply move it in
opposite directions and it stays within 1%. With the sources higher, xmt went from 7 to 6 um, so
the mirror takes more of the room. The first cut (flat copy 8.8 um, resistor 135 um) gave only
10.4 mV at slow_hot_high, since its larger flat share kept most of the current, and a
101 um resistor with the 7.6 um copy gave 43.9 mV but 1.9% less full-mode current at tt.
The built 96 um resistor gives 34.9 mV at slow_hot_high and 29.3 mV at ss_cold, the least of all
corners and crossings, with 8.89 mA of full-mode supply current at tt against 8.94 before
(headroom bench on the extracted core of commit 54caafb). doc/crossings.rst has the figures.

Gate voltage over a resistor ran out of supply
----------------------------------------------

The first candidate for a full-mode share that follows 1/R forced the gate voltage of an nfet,
biased from iref, across a res_high_po through a second nfet, and mirrored that current into the
reference with pfets. At 1.62 V and -40 C the stack of a pfet diode, a drain-source drop and two
gate voltages no longer fitted under vdd. The loop lost regulation at ss_cold and at every cold
crossing (its sense node sat at the rail), and the gate voltage rises at ss, where the share
should fall (block runs of gm_bias with the tail mirror, schematic). A plain resistor from vdd
needs no headroom of its own and falls at 1.62 V, so it was built instead.

Supply share leaked with iref open
----------------------------------

The first supply share was opened by a 2 um pfet gated from absent, the open-pin sense node.
With the pin open, absent sits a threshold below vdd on its diode-connected pull-up, so the short
enable pfet mirrored the sense device's leakage at a large ratio. Halfway up a 200 us supply ramp
in full mode at ff, 125 C it put 1.25 uA into the reference, and the tail carried 352 uA
(fast_hot_low, make crossings on commit 11e0523). The tt, 125 C crossings read 4.4 uA against the
row's 1 uA, while the four locked corners passed. A pull-up with its gate on vss took absent to
the rail, but the reference then read a transient of 3.8 uA near 0.95 V of the 1 us ramp, and
the tail still 1.4 uA on the 200 us ramp (bias start-up bench on the schematic at fast_hot_low). The enable is now gated from absent restored to the rails by two
inverters, and is 6 um at L 1, so that its off-state leakage stays below 0.1 uA. The tail then
carries at most 0.09 uA with iref open at every crossing, as before the share (make crossings
on commit 480f2b0).

Loop deck hung at ff_cold
-------------------------

With the restored sense node in gm_bias, the second operating point of the loop deck (before the
wide sweep) failed its source stepping at ff_cold, and ngspice's transient operating point then
ran for more than 13 minutes in both configurations of the CI run of commit e38e3d7. The first
solve of the same deck had converged. The deck now resets the circuit before the wide sweep and
solves it as for the first, which converged at ff_cold and moved every spur at tt by at most
0.00003 dB (scratch runs of the CI run's decks).

Drawn buffer stuck low at ss_cold
---------------------------------

The first drawn clock buffer ran one long met3 track per net across both inverter paths. On its
extraction at ss_cold clk sat at 0.39 V: the first inverter swung only from 0.35 to 0.84 V and
never reached the trip point of the second (lean duty deck of the buffer alone, commit ac19f10).
Each path now has its own short rows.

Drawn buffer tail below the schematic's
---------------------------------------

The schematic's single 16 um tail device falls in another model bin than the four 4 um fingers
that are drawn, which carry 9% less current at ss_cold. Cutting the bias resistor into segments
added about 7% of head resistance with four segments. The schematic now lists the four fingers
and a resistor of two 18 um segments (381 uA at tt, 300 uA at ss_cold).

Coupling capacitor loaded the gate node
---------------------------------------

With the bottom plate of each coupling MIM on the inverter gate, the plate's capacitance to the
substrate divided the signal at the gate. The top plate is now on the gate, and the MIMs grew to
10 by 10 um (about 210 fF) to keep the division small.

Drawn inverter paths widen the duty spread at ss_cold
-----------------------------------------------------

The drawn wiring adds about 18 fF to every inverter node of the buffer, which roughly doubles the
stage delays at ss_cold. The first inverter then dwells near its trip point, and its mismatch
moves the output edges. On the buffer's lean deck at ss_cold (16 samples) the duty cycle spread
by 4.7 points (one sigma) with one unit in the first inverter, 2.05 with two, and 0.98 with three
units in the first inverter and one in the second, which was built. The next note takes the
wiring itself down.

Buffer inverter nodes loaded by tracks across their rows
--------------------------------------------------------

In the drawn clock buffer every met3 track of the inverter rows ran the whole width of its row,
and the gate tracks ran on to the coupling MIMs, so each inverter node carried 16 to 18 fF of
wiring. At ss_cold the slow first inverter then let its mismatch move the output edges, and
the whole IP's full-mode duty cycle spread to 47.46 +- 2.40% (43.00% at worst) over the 16
samples. The tracks of the inverter rows are now cut to their own devices, the gates reach
their columns through a short jog above the MIMs, and the rows sit closer. That leaves 11 to
13 fF a node and 45.26% at worst (signoff/attempts/buffer_duty_2.md). With the shorter wiring,
two units in the first inverter instead of three still left a full-mode sample at 43.70%
(buffer_duty_4.md).

Floating metal voided the macro's operating point
-------------------------------------------------

The first drawn buffer left a met1 rectangle touching nothing. On the macro's extraction its node
carried only capacitors, so ngspice's operating point failed and fell back to a transient one,
which gave xa 35 mV instead of 0 and ran for more than 24 CPU-minutes before it was stopped. The
metal was removed from the buffer's script.

Schematic resistors in one strip where the layout draws segments
----------------------------------------------------------------

The schematic listed the PTAT resistor of gm_bias (12 um) and the reference resistor of the
tail mirror (11 um) as single strips, while the layout draws each as four segments, and each
drawn head adds resistance. Every schematic run of the bias block, and the model's fit, which
takes the pair's current from the bias and mirror schematics, read about 7% more economy tail
current than the extracted core carries. The schematic now lists the four segments as drawn,
and the DC currents of schematic and extraction agree. The model's economy start-up at the
crossings then read longer: 27.7 us at code 0 at ff, 125 C, 1.62 V, res and cap high, and no
settled swing within 40 us at code 7 (scratch runs of model_startup_codes).

Economy start-up with res high at 125 C
---------------------------------------

A whole-IP run on the extracted macro at ff, 125 C, 1.62 V, res and cap high, economy mode,
C_L code 7, reached 90% of its settled swing 28.5 us after the startup bench's kick, against
at most 20 us. The crossings had read only the loop gain there (1.17 at code 7), and the
model's start-up had been run at code 0 at the locked corners alone. With the rows
startup_econ_code0 and startup_econ_code7 added to crossings/bobreso.toml the model read 22.9
and 35.4 us at that crossing and 20.03 us at code 7 at ff, 125 C, 1.62 V, res and cap low
(commit 63af111).

The cause is in gm_bias. Its PTAT core follows 1/R, so with res high it gives least current
where the economy load, also res_high_po, puts the drain pole lowest, and ff at 125 C needs the
most current for its gm. The levers were mapped on scratch copies of the extracted core with
the segmented schematic, whose scripts are not in the project:

- The whole economy current raised by 10 to 30%: each percent costs the economy tail about
  6.5 mV of saturation margin at ss_hot, so the 20 us row could not be reached within the
  headroom rows.
- The economy load cut as three or four strips in parallel, or at 0.5 to 1.5 times its length:
  each helped res high and slowed res low by as much, since the load follows the resistor
  corner both ways.
- A smaller base capacitor alone: 24 um a side took the spur to -5.28 dB at ss, 125 C, 1.62 V,
  res and cap high.
- Shares from a knee and from a CTAT gate voltage follow temperature but not R; a follower
  under long pfet diodes starved at ss, 1.62 V.

The built fix adds a share that follows the pair's headroom: half of iref on a res_high_po sets
a level about 0.95 V at tt, an lvt follower puts that level less its gate voltage across a
second res_high_po, and a 0.6:1 pfet mirror adds the current to the economy reference. It rises
with R and where the lvt gate voltage falls, at 125 C and at ff, which is where the economy tail
has room. The PTAT output grew from 5.6 to 8.8 um, the flat copy fell from 6.6 to 2.02 um, so
that the economy supply current at rest at tt stays at 5.93 mA, and the base MIM fell from 25.54
to 25.2 um a side. make crossings on commit 58f3e49 reads at most 17.3 us at code 0 and 18.4 us
at code 7 (fast_hot_low), 12.6 and 15.8 us at fast_hot_high, a least economy gain over the codes
of 1.32, a highest spur of -6.34 dB and at least 32.5 mV of economy tail margin. The economy
tail at ss, -40 C, 1.62 V, res and cap high fell from 4.2 to 3.5 mA, where the start-up takes
7.1 and 8.0 us.
