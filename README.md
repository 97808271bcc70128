# Bobreso

Bobreso is a 600 MHz FBAR oscillator for SKY130, delivered as one drawn macro, bobreso, of
296.1 by 392.1 um (116,100 um2). `make layout` writes its GDS, a LEF abstract and its extraction
under build/layout. Every pin is labelled on metal at the macro's edge.

| Pin | Direction | Layer | Side | Function |
|---|---|---|---|---|
| vdd | supply | met4 | west | 1.62 to 1.98 V |
| vss | ground | met4 | west | |
| full | input | met4 | west | static strap: 1 selects full mode, 0 economy mode |
| iref | input | met4 | south | 20 uA reference current, sunk by the pin; open, every tail is off |
| cl[2:0] | input | met4 | north | C_L code, 6.25 fF a step on each drain; 0 is the default |
| xa | analog | met3 | west | resonator terminal, behind the on-die C_s |
| xb | analog | met3 | east | resonator terminal, behind the on-die C_s |
| clk | output | met3 | east | CMOS clock into 50 fF |

![Layout of the macro](doc/bobreso_layout.png)

Bobreso is a 600 MHz series-resonance FBAR oscillator for SKY130, the quartz-free clock of an
automotive sensor-interface chip. A low-threshold NMOS cross-coupled pair is degenerated at its
sources by an off-die FBAR, reached through on-die series MIM capacitors. The series capacitors
work as a capacitive transformer: they lift the compound motional resistance from 1 ohm to about
51 ohm and the series resonance to f_s' = 606.431 MHz, so a pair of a few milliamperes loads the
resonator to about half its unloaded Q. A switched MIM bank on the drains holds down the
spurious mode above f_p, a cascoded mirror sets the tail current and carries the mode pin, and a
CML-to-CMOS buffer drives the clock. A bias block, gm_bias, feeds the mirror's reference. In full
mode it takes 0.63 of a copy of iref and a share from the supply through a res_high_po, which
falls with res high and at 1.62 V and so holds the drop on the full-mode load (3.98 mA a side at
tt). In economy it takes a sixth of a copy of iref, a PTAT current and a share that follows the
pair's headroom, which rises with res high, at ff and with temperature, so the economy tail rises
where the pair's gm and the drain pole fall (2.24 mA a side at tt, 1.72 to 2.72 mA over the
corners).
The core (pair, series capacitors, bank, bias and mirror) and the clock buffer are drawn in
Magic, each with its own sign-off, and the macro places them and draws the wiring between them.
Every bench of the whole IP simulates their extractions. A Verilog-A model of the core, with its
parameters taken from block runs at each corner, runs the start-up from a 100 uV kick, which is
too long for the transistors.

```
        vdd ----+--------------------------+---- vdd
                |                          |
           RL + RL_e                  RL + RL_e       RL_e shorted by a pfet in full mode
                |                          |          load_bank: base, cl[2:0] steps, C_full
        dp -----+-----.          .---------+----- dn  clock_buffer on dp, dn -> clk
                |      \        /          |
               M1 gate  '------'  gate    M2          cross_pair, gates crossed in bobreso
                |       /      \           |
        sp -----+-||--xa==[FBAR]==xb--||---+----- sn  series_cap, 1.75 pF a side, pads biased
                |  C_s                C_s  |          through about 200 kohm
              tail                       tail         tail_mirror, mode pin; its reference from
                |                          |          gm_bias: iref copy plus a supply share in
        vss ----+--------------------------+---- vss  full, iref/6 + PTAT + headroom share in economy
```

## Results

The table below is spec/table.md of `signoff run signoff/bobreso.toml` in the .ci/run on a clean
clone of commit b4dec78, with an empty HOME and shared/ beside it, copied as the command wrote
it. Every bench of the whole IP simulates the C-only extractions of the drawn osc_core and clock
buffer, with the estimated top-level wiring between them (cells/wire_loads.spice). The bias
start-up rows simulate the gm_bias and tail_mirror schematics alone. The model rows come from
the Verilog-A model, whose parameters each bench takes from its own runs of the pair, the bias
block, the tail mirror and the extracted core at the corner (doc/model.rst).
signoff/bobreso.toml ended SIGNOFF OPEN, with 43 of 44 rows met and all three of its planted
faults caught. The one miss is loop_gain_econ, which the lock lists as out of reach and
signoff/pending holds. In the same run the three other configurations ended SIGNOFF PASS:

| Configuration | Cell | Checks | Figures |
|---|---|---|---|
| signoff/osc_core.toml | osc_core | DRC (Magic and KLayout), LVS, spurious_mode_drawn, the bank_contact fault | 93,834 um2, spur -6.46 dB at worst |
| signoff/clock_buffer.toml | clock_buffer | DRC, LVS, buffer_duty_mismatch over 16 samples at four corners | 7,432 um2, duty 45.81 to 51.24% |
| signoff/macro.toml | bobreso | DRC, LVS, LEF, function_macro_tt on the whole macro's extraction | 116,085 um2, 827.0 ppm at tt |

The same figures came from make signoff on commit 58f3e49 in the working tree, from which the
documents were first written. After the CI run only these changed: the documents, which now
name that run, the Makefile's warp-model_startup_codes target with the comment it wrote in
crossings/bobreso.toml, comments in cells/gm_bias.spice, and the layout scripts, where one pad
helper now serves both drawings. After that change `make layout` wrote the same osc_core and
macro extractions, element for element, and so did the ptat_open fault's copy;
signoff/osc_core.toml passed and pytest passed. The whole CI was not run again.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output clock frequency against the computed f_s', full mode, typical | at most 3000 | 830.94 | ppm | tt | 830.94 | 830.94 | met |
| output clock frequency against the computed f_s', full mode | at most 3000 | 1309.2 | ppm | ss_cold | 478.32 | 1309.2 | met |
| oscillation frequency against the computed f_s', full mode | at most 3000 | 1311.5 | ppm | ss_cold | 481.53 | 1311.5 | met |
| oscillation frequency against the computed f_s', economy mode | at most 3000 | 2272.5 | ppm | ss_cold | 923.28 | 2272.5 | met |
| supply pushing over 1.62 to 1.98 V, full mode | at most 500 | 93.038 | ppm/V | ss_cold | 59.087 | 93.038 | met |
| frequency span over -40 to 125 C, full mode | at most 1000 | 132.95 | ppm | ss_cold | 50.598 | 132.95 | met |
| frequency span over -40 to 125 C, economy mode | at most 1000 | 189.02 | ppm | ss_cold | 73.738 | 189.02 | met |
| broken-loop gain at the zero-phase crossing nearest f_s', economy mode, default C_L code | at least 2 | 1.5941 |  | ss_cold | 1.5941 | 1.7948 | missed |
| highest broken-loop gain at any other zero-phase crossing, both modes, every C_L code | at most -6 | -6.4639 | dB | ss_cold | -7.0344 | -6.4639 | met |
| model: 90% of settled amplitude after a 100 uV differential kick, economy mode | at most 20 | 13.764 | us | ss_hot | 7.0468 | 13.764 | met |
| transistors: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.6656 |  | ss_hot | 1.6656 | 2.6121 | met |
| output duty cycle under fixed-seed mismatch, full mode | at least 45, at most 55 | 51.289 | % | tt sample 12 | 48.989 | 51.289 | met |
| output duty cycle under fixed-seed mismatch, economy mode | at least 45, at most 55 | 48.27 | % | tt sample 16 | 48.27 | 51.306 | met |
| output duty cycle, full mode | at least 45, at most 55 | 48.535 | % | ss_cold | 48.535 | 50.722 | met |
| output duty cycle, economy mode | at least 45, at most 55 | 48.852 | % | ss_cold | 48.852 | 50.744 | met |
| supply current at 1.8 V, 27 C, full mode | at most 13 | 9.0354 | mA | tt | 9.0354 | 9.0354 | met |
| supply current at 1.8 V, 27 C, economy mode | at most 6 | 5.5931 | mA | tt | 5.5931 | 5.5931 | met |
| model frequency against the transistors, full mode | at most 200 | 34.532 | ppm | ss_hot | 14.073 | 34.532 | met |
| model frequency against the transistors, economy mode | at most 200 | 120.88 | ppm | ff_cold | 4.0275 | 120.88 | met |
| computed R_s' against an ngspice AC sweep of the network | at most 1 | 0.07413 | % | ss_cold | 0.0533 | 0.07413 | met |
| computed f_s' against an ngspice AC sweep of the network | at most 50 | 3.678 | ppm | ss_cold | 2.683 | 3.678 | met |
| Leeson estimate from .noise of the opened loop, 100 kHz offset, full mode | at most -125 | -148.07 | dBc/Hz | ss_cold | -149.9 | -148.07 | met (stretch) |
| envelope over the timed window over that just after the kick, full mode | at least 1 | 1.0148 |  | ss_cold | 1.0148 | 1.03 | met |
| envelope change between the halves of the timed window, full mode | at least -2, at most 2 | 0.78478 | % | ss_hot | 0.036969 | 0.78478 | met |
| envelope over the timed window over that just after the kick, economy mode | at least 1 | 1.0344 |  | ss_hot | 1.0344 | 1.04 | met |
| envelope change between the halves of the timed window, economy mode | at least -2, at most 2 | 1.0419 | % | ss_hot | 0.71705 | 1.0419 | met |
| least broken-loop gain over the eight C_L codes, economy mode | at least 1.3 | 1.5346 |  | ss_cold | 1.5346 | 1.7454 | met |
| least broken-loop gain over the eight C_L codes, full mode | at least 1.3 | 1.4844 |  | ss_hot | 1.4844 | 2.4495 | met |
| reference and tail current at the end of a 1 us supply ramp over their operating point, full mode | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| reference and tail current at the end of a 1 us supply ramp over their operating point, economy mode | at least 0.95 | 0.99998 |  | tt | 0.99998 | 1 | met |
| reference and tail current at the end of a 200 us supply ramp over their operating point, full mode | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| reference and tail current at the end of a 200 us supply ramp over their operating point, economy mode | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| PTAT core's own branch current at the end of a 1 us supply ramp over its operating point | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| PTAT core's own branch current at the end of a 200 us supply ramp over its operating point | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| time for the reference and tail currents to reach 95% of their final value, 1 us ramp | at most 2 | 1.4186 | us | ss_cold | 1.1264 | 1.4186 | met |
| time for the reference and tail currents to reach 95% of their final value, 200 us ramp | at most 210 | 192.72 | us | ss_cold | 188.89 | 192.72 | met |
| largest reference current with iref open, either ramp | at most 2 | 0.11299 | uA | ss_hot | 0.10351 | 0.11299 | met |
| largest tail current with iref open, either ramp | at most 1 | 0.047696 | uA | ss_hot | 0.012467 | 0.047696 | met |
| least vds - vdsat of the full-mode tail devices over the settled swing | at least 0 | 0.029214 | V | ss_cold | 0.029214 | 0.058997 | met |
| least vds - vdsat of the economy-mode tail devices over the settled swing | at least 0 | 0.034045 | V | ss_cold | 0.034045 | 0.060503 | met |
| output duty cycle, mean and three sigma over 16 fixed-seed mismatch samples, full mode | at least 45, at most 55 | 51.839 | % | tt, 3sigma of 16 samples | 48.18 | 51.839 | met |
| output duty cycle, mean and three sigma over 16 fixed-seed mismatch samples, economy mode | at least 45, at most 55 | 46.93 | % | tt, 3sigma of 16 samples | 46.93 | 52.736 | met |
| supply current at rest, no kick, 1.8 V, 27 C, full mode | at most 13 | 9.3727 | mA | tt | 9.3727 | 9.3727 | met |
| supply current at rest, no kick, 1.8 V, 27 C, economy mode | at most 6 | 5.931 | mA | tt | 5.931 | 5.931 | met |
| model: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.5881 |  | ss_hot | 1.5881 | 2.3193 | met |

The figures per corner, from the logs of the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output clock against f_s', full mode (ppm) | 831 | 1309 | 478 | 1229 |
| oscillation against f_s', economy mode (ppm) | 1469 | 2273 | 923 | 2120 |
| supply pushing, full mode (ppm/V) | 72 | 93 | 59 | 93 |
| span over -40 to 125 C, full / economy (ppm) | 71 / 83 | 133 / 189 | 51 / 74 | 81 / 83 |
| broken-loop gain, economy / full, code 0 | 1.79 / 2.04 | 1.59 / 2.38 | 1.67 / 1.49 | 1.74 / 2.48 |
| least gain over the codes, economy / full | 1.75 / 2.02 | 1.53 / 2.34 | 1.64 / 1.48 | 1.68 / 2.45 |
| highest spur (dB) | -6.93 | -6.46 | -7.03 | -6.81 |
| tail margin, full / economy (mV) | 54.7 / 60.5 | 29.2 / 34.0 | 59.0 / 41.9 | 51.1 / 52.7 |
| full-mode reference / core tail (uA / mA) | 19.7 / 8.07 | 16.5 / 6.77 | 19.5 / 8.11 | 19.8 / 7.98 |
| economy reference / core tail (uA / mA) | 20.2 / 4.57 | 15.5 / 3.49 | 24.1 / 5.54 | 18.0 / 3.98 |
| duty cycle, full / economy (%) | 50.0 / 50.0 | 48.5 / 48.9 | 50.7 / 50.7 | 49.7 / 49.8 |
| model against transistors, full / economy (ppm) | 14.1 / 50.4 | 21.9 / 48.2 | 34.5 / 4.0 | 21.2 / 120.9 |
| model start-up to 90%, economy (us) | 8.9 | 7.1 | 13.8 | 7.0 |
| phase noise at 100 kHz, full / economy (dBc/Hz) | -149.9 / -139.1 | -148.1 / -131.3 | -148.2 / -141.7 | -149.8 / -134.8 |

The crossings (doc/crossings.rst, make crossings on commit 58f3e49, the same core) meet every
row of crossings/bobreso.toml. The least economy gain over the codes is 1.32 at ff, 125 C,
1.62 V, res and cap high, the model's economy start-up reaches 90% within 17.3 us at C_L code 0
and 18.4 us at code 7 at every crossing (fast_hot_low), the full-mode tail keeps 29.2 mV or more
and the economy tail 32.5 mV or more at every crossing, and the tail carries at most 0.05 uA with
iref open. doc/design_review.rst holds the reviews of the bias block, of its
supply share and of this step's drawn buffer and macro, with their runs, and
signoff/attempts/loop_4.md the map that chose the bias block.

The duty rows run their 16 mismatch samples at tt, where they are met. The duty row under
mismatch is missed at ss_cold: there the drawn buffer spreads the whole IP's duty cycle two to
three times as far as its schematic does (48.78 +- 1.67% in economy and 47.77 +- 1.22% in full
mode, 16 samples on the layout of commit e18f27f), and the mean less three sigma is 43.8% and
44.1%. It stands in signoff/pending as review case E3 with its five recorded attempts
(signoff/attempts/buffer_duty_1.md to buffer_duty_5.md).

### Release

`make release` on a clean clone of commit ce871d4, with an empty HOME and shared/ beside it,
took 11 minutes of wall time and 67 CPU-minutes and exited 0:

| Configuration | Verdict with --release |
|---|---|
| signoff/bobreso.toml | SIGNOFF OPEN, 43 of 44 rows met; the one miss, loop_gain_econ, is out of reach in the lock and may stand at a release |
| signoff/osc_core.toml | SIGNOFF PASS |
| signoff/clock_buffer.toml | SIGNOFF PASS |
| signoff/macro.toml | SIGNOFF PASS |

The IP is not released. Besides the out-of-reach row, signoff/pending holds two open items of
the project's own: the drawn buffer's duty spread at ss_cold, where the duty row under mismatch
is missed (review case E3), and the full-mode tail under a partial reference (review case F1).
Each still needs a change to the circuit or the layout, and none is recorded as out of reach.

### Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project, which it
then rebuilds with `make layout`. The circuit slips are made in the schematic and in the layout
script alike, because every bench simulates the extracted core. Each circuit fault is a
`fails = "spec:ROW"` entry of signoff/bobreso.toml aimed at a short bench: signoff takes the clean
side from the run's own results and simulates only that row on the faulty copy.

| Fault | Slip | Caught by |
|---|---|---|
| mode_polarity | the tail mirror takes the mode pin the wrong way round | idd_rest_econ (supply current at rest, tt) |
| load_scale | the pair's load strips entered ten times over, a tenth of the load | startup_growth_model (the model's growth over 300 cycles) |
| ptat_open | the PTAT core's degeneration resistor left open | bias_core_fast (the PTAT core's own branch after a supply ramp) |
| bank_contact | a bank switch gate left without its via to the select track | LVS of osc_core, in signoff/osc_core.toml |

### CI time

The .ci/run above took 646 s of wall time (11 minutes) and 73 CPU-minutes on the 8-core
machine, as the script prints them, against 20 minutes and 140 CPU-minutes. `make signoff` runs
signoff/bobreso.toml on eight cores and each of the other three configurations on one core
beside it. The script samples every ngspice process's CPU time from /proc once a second
(doc/bench_cpu.py) and prints it by bench, which gives the table below. A run shorter than the
sampling period can be missed (the transformer bench shows one of its four runs), and the
command benches include their block runs. The other 7 CPU-minutes or so are Magic, Netgen,
KLayout, signoff and Python.

| Configuration | Bench | Runs | CPU time (s) |
|---|---|---|---|
| bobreso | bias_startup | 4 | 4 |
| bobreso | duty | 20 | 449 |
| bobreso | headroom | 4 | 101 |
| bobreso | idd | 1 | 2 |
| bobreso | loop | 4 | 191 |
| bobreso | model | 4 | 300 |
| bobreso | model_growth | 4 | 22 |
| bobreso | model_startup | 4 | 107 |
| bobreso | noise | 4 | 150 |
| bobreso | osc | 4 | 732 |
| bobreso | planted faults | 9 | 32 |
| bobreso | push | 4 | 532 |
| bobreso | startup | 4 | 99 |
| bobreso | tempco | 4 | 827 |
| bobreso | transformer | 1 | 0 |
| clock_buffer | block_clock_buffer | 64 | 50 |
| macro | osc | 1 | 149 |
| osc_core | loop | 4 | 180 |
| all | | 144 | 3925 |

The previous landing's CI (commit ce871d4) took 637 s and 72 CPU-minutes. This core adds a few
devices to gm_bias, and its benches took within 6% of the same CPU time bench by bench, except
the loop (18% more) and the planted faults and bias start-up, whose few seconds grew by 8 and
1 s. On a 2-core machine the 73 CPU-minutes would take about 37 minutes (an estimate, the CPU
time over two cores, not a run), and about 51 minutes on a machine 40% slower. Each bench takes
the longest maximum step that moves none of its rows by a tenth of that row's margin, recorded
by `make warp-BENCH` in the bench's comment: 20 ps for duty, push, tempco, model, headroom, both
start-up runs, the crossings' model start-up at codes 0 and 7 and the buffer's lean duty deck,
and 7 ps for osc, whose absolute frequency the trapezoidal rule reads
low by (omega h)^2 / 12, 59 ppm at 7 ps.

## Use

The project needs ngspice, OpenVAF, Magic, Netgen and KLayout, Python 3 with numpy and pytest, the SKY130
kit under `$PDK_ROOT`, and the sign-off command `signoff`. The last line that `signoff run`
prints decides the state of a design: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the list of open items, `signoff/pending`. `make test` runs the four
configurations and ends with a list of their verdicts.

```
make sim       # the whole IP at the typical corner, both modes (signoff sim, bench osc); builds the layout and model first
make layout    # draws osc_core, the clock buffer and the macro, and writes their GDS, the macro's LEF and the extractions
make model     # compiles model/bobreso_core.va with OpenVAF into build/model/bobreso_core.osdi
make test      # the model, unit tests, the layout, then signoff run on every configuration
make release   # signoff run --release on every configuration in signoff/
```

Targets outside CI, whose results are recorded in doc/:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench, the broken loop, the tail headroom, the bias start-up and the model's economy start-up at C_L codes 0 and 7 at eleven crossings of process, supply, temperature and passives, on the drawn core (doc/crossings.rst) |
| `make review-cases` | a mode switch from economy to full and back while running, at the locked corners and one crossing, with the longest clk gap and shortest pulse after each switch, and an open iref pin then connected (doc/design_review.rst) |
| `make picture` | doc/bobreso_layout.png from the macro's GDS |
| `make wiring` | the drawn macro's top-level wiring against the estimates of cells/wire_loads.spice (doc/extraction.rst) |
| `make warp-BENCH` | the bench at its own maximum step and at a finer one, at `CORNER` (osc, push, tempco, duty, model, headroom, startup, model_startup, model_growth, block_clock_buffer of signoff/clock_buffer.toml, and model_startup_codes of crossings/bobreso.toml) |
| `make loop-map` | the broken loop at the four corners |
| `make datasheet` | the datasheet plots, specification and mode tables, loop map and bench times from the last sign-off run |

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | one block a file: cross_pair, series_cap, load_bank, gm_bias, tail_mirror, clock_buffer, osc_core, bobreso (the macro's LVS schematic) and the estimated top-level wire loads |
| layout/ | the Magic scripts that draw osc_core, clock_buffer and the macro bobreso with the procedures of draw.tcl, the label reader that places the macro's wiring, and the script of a picture |
| model/ | the Verilog-A model of the core |
| benches/ | ngspice decks, the shared resonator with its package, the kick search, the block benches, and the decks that the command benches fill in at their fields in double angle brackets |
| bobreso/ | Python: the transformer computation, the measurements of the benches, and the command benches of the model, the noise estimate and the tail headroom |
| crossings/ | the configurations of the crossings and of the review cases at the locked corners, and the script that tabulates the crossings |
| tests/ | pytest, with the inputs it writes itself in tests/cases, and the planted faults in tests/faults |
| signoff/ | the configurations (the whole IP, osc_core, clock_buffer, the macro), the locked limits, the open items and the recorded attempts |
| doc/ | datasheet and design notes: loop window, crossings, extraction, model, design review, failures |

## Raw files

The benches' ngspice raw files are read by our own reader, bobreso/rawfile.py, and not by
spicelib. spicelib 1.6.4 read every raw file of the benches to the same bits (transient, complex
AC, and the operating-point and AC plots appended in one file by the transformer bench), but it
accepts damaged files without an error: a transformer.raw cut inside its third header came back
as two plots, and NaN values, trailing bytes, a wrong variable count, unknown flags and an ASCII
file missing its last bytes all passed. Keeping our own checks around it would leave the whole
parser in place, so the library would remove nothing and add dependencies.
