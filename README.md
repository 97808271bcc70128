# Bobreso

Bobreso is a 600 MHz series-resonance FBAR oscillator for SKY130, the quartz-free clock of an
automotive sensor-interface chip. A low-threshold NMOS cross-coupled pair is degenerated at its
sources by an off-die FBAR, reached through on-die series MIM capacitors. The series capacitors
work as a capacitive transformer: they lift the compound motional resistance from 1 ohm to about
51 ohm and the series resonance to f_s' = 606.431 MHz, so a pair of a few milliamperes loads the
resonator to about half its unloaded Q. A switched MIM bank on the drains holds down the
spurious mode above f_p, a cascoded mirror sets the tail current and carries the mode pin, and a
CML-to-CMOS buffer drives the clock. A bias block, gm_bias, feeds the mirror's reference: in full
mode a copy of iref (3.9 mA a side at tt), in economy a third of iref plus a PTAT current, so the
economy tail rises with temperature where the pair's gm falls (2.3 mA a side at tt, 2.1 to 2.8 mA
over the corners). The core (pair, series capacitors, bank, bias and mirror) is drawn in Magic,
and every bench simulates its extraction. A Verilog-A model of the core, with its parameters taken from block runs at each
corner, runs the start-up from a 100 uV kick, which is too long for the transistors.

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
                |                          |          gm_bias: iref copy in full, iref/3 + PTAT
        vss ----+--------------------------+---- vss  in economy
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| iref | input | 20 uA reference current, sunk by the pin; open, every tail is off |
| full | input | static strap: 1 selects full mode, 0 economy mode |
| cl[2:0] | input | C_L code, 6.25 fF a step on each drain; 0 is the default |
| xa, xb | analog | resonator terminals, behind the on-die C_s |
| clk | output | CMOS clock into 50 fF |

## Results

The table below is spec/table.md of `signoff run signoff/bobreso.toml` in the .ci/run on a clean
clone of commit f2d08a1, with an empty HOME and shared/ beside it, copied as the command wrote
it. Every bench simulates the extracted core (the C-only extraction of the drawn osc_core). The
clock buffer is not drawn and stays a schematic with its estimated wire loads, so signoff marks
each row whose bench holds the buffer as "on the schematic". The two model rows and
startup_model come from the Verilog-A model, whose parameters each bench takes from its own
runs of the pair, the tail mirror and the extracted core at the corner (doc/model.rst). The run
ended SIGNOFF OPEN for signoff/bobreso.toml, every failing item being on signoff/pending, and
SIGNOFF PASS for signoff/osc_core.toml (zero DRC errors in Magic and KLayout, LVS matched,
spurious_mode_drawn -6.49 dB at ss_cold, and the three planted faults caught).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output clock frequency against the computed f_s', full mode, typical | at most 3000 | 580.96 | ppm | tt | 580.96 | 580.96 | met on the schematic |
| output clock frequency against the computed f_s', full mode | at most 3000 | 959.3 | ppm | ss_cold | 302.73 | 959.3 | met on the schematic |
| oscillation frequency against the computed f_s', full mode | at most 3000 | 959.2 | ppm | ss_cold | 303.86 | 959.2 | met on the schematic |
| oscillation frequency against the computed f_s', economy mode | at most 3000 | 2171.8 | ppm | ss_cold | 916.57 | 2171.8 | met on the schematic |
| supply pushing over 1.62 to 1.98 V, full mode | at most 500 | 110.18 | ppm/V | ss_cold | 24.42 | 110.18 | met on the schematic |
| frequency span over -40 to 125 C, full mode | at most 1000 | 94.157 | ppm | ss_cold | 30.445 | 94.157 | met on the schematic |
| frequency span over -40 to 125 C, economy mode | at most 1000 | 193.07 | ppm | ss_cold | 88.847 | 193.07 | met on the schematic |
| broken-loop gain at the zero-phase crossing nearest f_s', economy mode, default C_L code | at least 2 | 1.3 |  | ss_hot | 1.3 | 1.6811 | missed |
| highest broken-loop gain at any other zero-phase crossing, both modes, every C_L code | at most -6 | -6.4875 | dB | ss_cold | -7.944 | -6.4875 | met |
| model: 90% of settled amplitude after a 100 uV differential kick, economy mode | at most 20 | 27.212 | us | ss_hot | 6.7858 | 27.212 | missed on the schematic |
| transistors: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.3145 |  | ss_hot | 1.3145 | 2.6407 | met on the schematic |
| output duty cycle under fixed-seed mismatch, full mode | at least 45, at most 55 | 52.507 | % | tt sample 15 | 48.544 | 52.507 | met on the schematic |
| output duty cycle under fixed-seed mismatch, economy mode | at least 45, at most 55 | 53.997 | % | tt sample 15 | 48.002 | 53.997 | met on the schematic |
| output duty cycle, full mode | at least 45, at most 55 | 50.885 | % | ss_hot | 49.603 | 50.885 | met on the schematic |
| output duty cycle, economy mode | at least 45, at most 55 | 50.908 | % | ss_hot | 49.653 | 50.908 | met on the schematic |
| supply current at 1.8 V, 27 C, full mode | at most 13 | 11.646 | mA | tt | 11.646 | 11.646 | met on the schematic |
| supply current at 1.8 V, 27 C, economy mode | at most 6 | 5.4389 | mA | tt | 5.4389 | 5.4389 | met on the schematic |
| model frequency against the transistors, full mode | at most 200 | 62.428 | ppm | ss_cold | 25.432 | 62.428 | met on the schematic |
| model frequency against the transistors, economy mode | at most 200 | 103.22 | ppm | ff_cold | 10.599 | 103.22 | met on the schematic |
| computed R_s' against an ngspice AC sweep of the network | at most 1 | 0.07413 | % | ss_cold | 0.0533 | 0.07413 | met |
| computed f_s' against an ngspice AC sweep of the network | at most 50 | 3.678 | ppm | ss_cold | 2.683 | 3.678 | met |
| Leeson estimate from .noise of the opened loop, 100 kHz offset, full mode | at most -125 | -153.18 | dBc/Hz | ss_hot | -158.5 | -153.18 | met on the schematic (stretch) |
| envelope over the timed window over that just after the kick, full mode | at least 1 | 1.0051 |  | ss_hot | 1.0051 | 1.0278 | met on the schematic |
| envelope change between the halves of the timed window, full mode | at least -2, at most 2 | 0.48243 | % | tt | 0.090816 | 0.48243 | met on the schematic |
| envelope over the timed window over that just after the kick, economy mode | at least 1 | 1.0197 |  | ss_hot | 1.0197 | 1.0412 | met on the schematic |
| envelope change between the halves of the timed window, economy mode | at least -2, at most 2 | 1.1761 | % | tt | 0.74899 | 1.1761 | met on the schematic |

loop_gain_econ stays missed after three recorded attempts (signoff/attempts, doc/loop_window.rst).
startup_model misses at ss_hot, where the model grows at the transistors' rate, which that low
economy loop gain sets. The figures per corner, from the logs of the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output clock against f_s', full mode (ppm) | -581 | -959 | -303 | -911 |
| oscillation against f_s', economy mode (ppm) | -1438 | -2172 | -917 | -2026 |
| supply pushing, full mode (ppm/V) | 47 | 110 | 26 | 24 |
| span over -40 to 125 C, full / economy (ppm) | 45 / 117 | 94 / 193 | 30 / 89 | 51 / 124 |
| broken-loop gain, economy / full, code 0 | 1.57 / 1.68 | 1.68 / 2.34 | 1.30 / 1.16 | 1.66 / 2.20 |
| model against transistors, full / economy (ppm) | 43.6 / 34.7 | 62.4 / 51.8 | 32.6 / 10.6 | 25.4 / 103.2 |
| model start-up to 90%, economy (us) | 11.7 | 6.8 | 27.2 | 8.3 |
| phase noise at 100 kHz, full mode, estimate (dBc/Hz) | -157.2 | -158.5 | -153.2 | -158.4 |

doc/extraction.rst sets the transistor figures beside the schematic, and doc/model.rst the model
beside the transistors. doc/crossings.rst holds each block's shortest bench at ten crossings of
process, supply, temperature and passives, run outside CI, with the full-mode tail headroom
(16 mV at ss, -40 C, 1.62 V on the schematic).

### Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project, which it
then rebuilds with `make layout`. Both circuit slips are made in the schematic and in the layout
script alike, because every bench simulates the extracted core.

| Fault | Slip | Caught by | In the run above |
|---|---|---|---|
| mode_polarity | the tail mirror takes the mode pin the wrong way round | idd_econ at tt | idd_econ 10.73 mA (at most 6) |
| load_scale | the pair's load strips entered ten times over, a tenth of the load | startup_model at tt | no start within the 32 us run |
| bank_contact | a bank switch gate left without its via to the select track | LVS of osc_core | 47 nets in the layout against 46 |

The two circuit faults run their row's bench at tt through `signoff sim` as the fault's command,
and signoff matches the row's miss line. A fault written as `fails = "spec:ROW"` first reruns
every row of its configuration on a clean copy (3075 s for signoff/bobreso.toml in a faults run
at -j 3), which would double CI, so that form is listed as a tool item in signoff/pending. All
three are listed in signoff/osc_core.toml, which runs beside the other configuration.

### CI time

The .ci/run above took 1,467 s of wall time (24 minutes) and 170 CPU-minutes on the 8-core
machine, as the script prints them. `signoff run signoff/osc_core.toml`, with the three planted
faults, ran on two cores beside the other configuration on seven. Each bench's run time, summed
over its runs, from the run folders by `python3 doc/bench_times.py` (ngspice runs
single-threaded, so each is close to its CPU time, and the command benches include their block
runs):

| Configuration | Bench | Runs | Run time (s) |
|---|---|---|---|
| bobreso | duty | 20 | 1731 |
| bobreso | loop | 4 | 619 |
| bobreso | model | 4 | 1055 |
| bobreso | model_startup | 4 | 418 |
| bobreso | noise | 4 | 107 |
| bobreso | osc | 4 | 1576 |
| bobreso | push | 4 | 1464 |
| bobreso | startup | 4 | 325 |
| bobreso | tempco | 4 | 1764 |
| bobreso | transformer | 4 | 3 |
| osc_core | loop | 4 | 782 |
| osc_core | DRC, extraction and LVS | 1 | 103 |
| osc_core | planted faults (wall time of the check) | 3 | 613 |

On a 2-core machine the same 170 CPU-minutes would take about 85 minutes (an estimate, the CPU
time over two cores, not a run), inside CI's two hours. The longest single run is tempco at one
corner, about 7 minutes.

## Use

The project needs ngspice, OpenVAF, Magic, Netgen and KLayout, Python 3 with numpy and pytest, the SKY130
kit under `$PDK_ROOT`, and the sign-off command `signoff`. The last line that `signoff run`
prints decides the state of the design: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the list of open items, `signoff/pending`. `make test` runs both
configurations, so the last line it prints is the verdict of signoff/osc_core.toml, and the
verdict of signoff/bobreso.toml stands above it.

```
make sim       # the whole IP at the typical corner, both modes (signoff sim, bench osc); builds the layout and model first
make layout    # draws osc_core and writes build/layout/osc_core.gds and its extraction
make model     # compiles model/bobreso_core.va with OpenVAF into build/model/bobreso_core.osdi
make test      # the model, unit tests, the layout, then signoff run on both configurations
```

Targets outside CI, whose results are recorded in doc/:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench, the broken loop, the tail headroom and the bias start-up at eleven crossings of process, supply, temperature and passives, on the drawn core (doc/crossings.rst) |
| `make review-cases` | a mode switch from economy to full while running, and an open iref pin then connected (doc/design_review.rst) |
| `make warp` | osc at 2.5 and 5 ps of maximum step |
| `make warp-push` | push and tempco at 5 and 10 ps, whose differences the step must not move |
| `make loop-map` | the broken loop at the four corners |
| `make datasheet` | the datasheet plots, loop map and bench times from the last sign-off run |

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | one block a file: cross_pair, series_cap, load_bank, gm_bias, tail_mirror, clock_buffer, osc_core, bobreso and the estimated wire loads outside the drawn core |
| layout/ | the Magic script that draws osc_core, and the script of its picture |
| model/ | the Verilog-A model of the core |
| benches/ | ngspice decks, the shared resonator with its package, the kick search, and the block benches |
| bobreso/ | Python: the transformer computation, the measurements of the benches, and the command benches of the model, the noise estimate and the tail headroom |
| crossings/ | the configuration of the crossings and the script that tabulates them |
| tests/ | pytest, with the inputs it writes itself in tests/cases, and the planted faults in tests/faults |
| signoff/ | the configurations, the locked limits, the open items and the recorded attempts |
| doc/ | datasheet and design notes: loop window, crossings, extraction, model, design review, failures |

## Raw files

The benches' ngspice raw files are read by our own reader, bobreso/rawfile.py, and not by
spicelib. spicelib 1.6.4 read every raw file of the benches to the same bits (transient, complex
AC, and the operating-point and AC plots appended in one file by the transformer bench), but it
accepts damaged files without an error: a transformer.raw cut inside its third header came back
as two plots, and NaN values, trailing bytes, a wrong variable count, unknown flags and an ASCII
file missing its last bytes all passed. Keeping our own checks around it would leave the whole
parser in place, so the library would remove nothing and add dependencies.
