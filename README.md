# Bobreso

Bobreso is a 600 MHz series-resonance FBAR oscillator for SKY130, the quartz-free clock of an
automotive sensor-interface chip. A low-threshold NMOS cross-coupled pair is degenerated at its
sources by an off-die FBAR, reached through on-die series MIM capacitors. The series capacitors
work as a capacitive transformer: they lift the compound motional resistance from 1 ohm to about
51 ohm and the series resonance to f_s' = 606.431 MHz, so a pair of a few milliamperes loads the
resonator to about half its unloaded Q. A switched MIM bank on the drains holds down the
spurious mode above f_p, a cascoded mirror sets the tail current and carries the mode pin, and a
CML-to-CMOS buffer drives the clock. A bias block, gm_bias, feeds the mirror's reference. In full
mode it takes 0.63 of a copy of iref and a share from the supply through a res_high_po, which
falls with res high and at 1.62 V and so holds the drop on the full-mode load (3.9 mA a side at
tt). In economy it takes half a copy of iref plus a PTAT current, so the economy tail rises with
temperature where the pair's gm falls (2.3 mA a side at tt, 2.1 to 2.8 mA over the corners). The core (pair, series capacitors, bank, bias and mirror) is drawn in Magic,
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
                |                          |          gm_bias: iref copy plus a supply share in
        vss ----+--------------------------+---- vss  full, iref/2 + PTAT in economy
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
clone of commit 3da738d, with an empty HOME and shared/ beside it, copied as the command wrote
it. Every bench simulates the extracted core (the C-only extraction of the drawn osc_core). The
clock buffer is not drawn and stays a schematic with its estimated wire loads, so signoff marks
each row whose bench holds the buffer as "on the schematic". The bias start-up rows simulate the
gm_bias and tail_mirror schematics alone. The model rows come from the Verilog-A model, whose
parameters each bench takes from its own runs of the pair, the bias block, the tail mirror and
the extracted core at the corner (doc/model.rst). signoff/osc_core.toml ended SIGNOFF PASS in the
same run (zero DRC errors in Magic and KLayout, LVS matched, spurious_mode_drawn met, the
bank_contact fault caught). signoff/bobreso.toml ended SIGNOFF FAIL, with every row met but
loop_gain_econ, which the lock lists as out of reach, and all three of its planted faults caught.
That row had no row in signoff/pending then, and has one since (the only change after that run
besides the docs), so the run as committed ends SIGNOFF OPEN, which was not confirmed by a second
whole run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output clock frequency against the computed f_s', full mode, typical | at most 3000 | 801.65 | ppm | tt | 801.65 | 801.65 | met on the schematic |
| output clock frequency against the computed f_s', full mode | at most 3000 | 1276.2 | ppm | ss_cold | 449.39 | 1276.2 | met on the schematic |
| oscillation frequency against the computed f_s', full mode | at most 3000 | 1276.3 | ppm | ss_cold | 453.37 | 1276.3 | met on the schematic |
| oscillation frequency against the computed f_s', economy mode | at most 3000 | 2216.4 | ppm | ss_cold | 895.15 | 2216.4 | met on the schematic |
| supply pushing over 1.62 to 1.98 V, full mode | at most 500 | 81.156 | ppm/V | ss_cold | 46.175 | 81.156 | met on the schematic |
| frequency span over -40 to 125 C, full mode | at most 1000 | 140.94 | ppm | ss_cold | 50.65 | 140.94 | met on the schematic |
| frequency span over -40 to 125 C, economy mode | at most 1000 | 191.18 | ppm | ss_cold | 80.527 | 191.18 | met on the schematic |
| broken-loop gain at the zero-phase crossing nearest f_s', economy mode, default C_L code | at least 2 | 1.5674 |  | ss_hot | 1.5674 | 1.7339 | missed |
| highest broken-loop gain at any other zero-phase crossing, both modes, every C_L code | at most -6 | -6.4774 | dB | ss_cold | -7.4907 | -6.4774 | met |
| model: 90% of settled amplitude after a 100 uV differential kick, economy mode | at most 20 | 13.4 | us | ss_hot | 5.7714 | 13.4 | met on the schematic |
| transistors: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.588 |  | ss_hot | 1.588 | 2.847 | met on the schematic |
| output duty cycle under fixed-seed mismatch, full mode | at least 45, at most 55 | 52.911 | % | tt sample 15 | 48.358 | 52.911 | met on the schematic |
| output duty cycle under fixed-seed mismatch, economy mode | at least 45, at most 55 | 48.247 | % | tt sample 2 | 48.247 | 51.741 | met on the schematic |
| output duty cycle, full mode | at least 45, at most 55 | 50.907 | % | ss_hot | 49.654 | 50.907 | met on the schematic |
| output duty cycle, economy mode | at least 45, at most 55 | 50.924 | % | ss_hot | 49.717 | 50.924 | met on the schematic |
| supply current at 1.8 V, 27 C, full mode | at most 13 | 8.9376 | mA | tt | 8.9376 | 8.9376 | met on the schematic |
| supply current at 1.8 V, 27 C, economy mode | at most 6 | 5.382 | mA | tt | 5.382 | 5.382 | met on the schematic |
| model frequency against the transistors, full mode | at most 200 | 33.31 | ppm | ss_hot | 14.518 | 33.31 | met on the schematic |
| model frequency against the transistors, economy mode | at most 200 | 55.399 | ppm | ss_hot | 11.133 | 55.399 | met on the schematic |
| computed R_s' against an ngspice AC sweep of the network | at most 1 | 0.07413 | % | ss_cold | 0.0533 | 0.07413 | met |
| computed f_s' against an ngspice AC sweep of the network | at most 50 | 3.678 | ppm | ss_cold | 2.683 | 3.678 | met |
| Leeson estimate from .noise of the opened loop, 100 kHz offset, full mode | at most -125 | -148.13 | dBc/Hz | ss_hot | -149.91 | -148.13 | met on the schematic (stretch) |
| envelope over the timed window over that just after the kick, full mode | at least 1 | 1.015 |  | ss_cold | 1.015 | 1.0299 | met on the schematic |
| envelope change between the halves of the timed window, full mode | at least -2, at most 2 | 0.76501 | % | ss_hot | 0.039062 | 0.76501 | met on the schematic |
| envelope over the timed window over that just after the kick, economy mode | at least 1 | 1.0318 |  | ss_hot | 1.0318 | 1.0401 | met on the schematic |
| envelope change between the halves of the timed window, economy mode | at least -2, at most 2 | 1.1275 | % | ss_hot | 0.65851 | 1.1275 | met on the schematic |
| least broken-loop gain over the eight C_L codes, economy mode | at least 1.3 | 1.5348 |  | ss_hot | 1.5348 | 1.6864 | met |
| least broken-loop gain over the eight C_L codes, full mode | at least 1.3 | 1.4637 |  | ss_hot | 1.4637 | 2.4161 | met |
| reference and tail current at the end of a 1 us supply ramp over their operating point, full mode | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| reference and tail current at the end of a 1 us supply ramp over their operating point, economy mode | at least 0.95 | 0.99999 |  | tt | 0.99999 | 1 | met |
| reference and tail current at the end of a 200 us supply ramp over their operating point, full mode | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| reference and tail current at the end of a 200 us supply ramp over their operating point, economy mode | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| PTAT core's own branch current at the end of a 1 us supply ramp over its operating point | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| PTAT core's own branch current at the end of a 200 us supply ramp over its operating point | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| time for the reference and tail currents to reach 95% of their final value, 1 us ramp | at most 2 | 1.2957 | us | ss_cold | 1.0948 | 1.2957 | met |
| time for the reference and tail currents to reach 95% of their final value, 200 us ramp | at most 210 | 195.07 | us | ss_cold | 173.03 | 195.07 | met |
| largest reference current with iref open, either ramp | at most 2 | 0.09107 | uA | ff_cold | 0.073664 | 0.09107 | met |
| largest tail current with iref open, either ramp | at most 1 | 0.04687 | uA | ss_hot | 0.012361 | 0.04687 | met |
| least vds - vdsat of the full-mode tail devices over the settled swing | at least 0 | 0.020004 | V | ss_cold | 0.020004 | 0.040994 | met on the schematic |
| least vds - vdsat of the economy-mode tail devices over the settled swing | at least 0 | 0.026502 | V | ss_cold | 0.026502 | 0.051284 | met on the schematic |
| supply current at rest, no kick, 1.8 V, 27 C, full mode | at most 13 | 9.2913 | mA | tt | 9.2913 | 9.2913 | met on the schematic |
| supply current at rest, no kick, 1.8 V, 27 C, economy mode | at most 6 | 5.7469 | mA | tt | 5.7469 | 5.7469 | met on the schematic |
| model: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.6053 |  | ss_hot | 1.6053 | 2.7599 | met on the schematic |

The figures per corner, from the logs of the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output clock against f_s', full mode (ppm) | 802 | 1276 | 449 | 1199 |
| oscillation against f_s', economy mode (ppm) | 1441 | 2216 | 895 | 2082 |
| supply pushing, full mode (ppm/V) | 56 | 81 | 46 | 71 |
| span over -40 to 125 C, full / economy (ppm) | 70 / 106 | 141 / 191 | 51 / 81 | 75 / 113 |
| broken-loop gain, economy / full, code 0 | 1.73 / 2.02 | 1.71 / 2.45 | 1.57 / 1.47 | 1.72 / 2.45 |
| least gain over the codes, economy / full | 1.69 / 2.00 | 1.64 / 2.41 | 1.53 / 1.46 | 1.66 / 2.42 |
| highest spur (dB) | -7.19 | -6.48 | -7.49 | -7.02 |
| tail margin, full / economy (mV) | 41.0 / 46.1 | 20.0 / 26.5 | 40.9 / 51.3 | 40.7 / 43.2 |
| economy reference / core tail (uA / mA) | 21.7 / 4.85 | 18.8 / 4.19 | 24.7 / 5.63 | 19.8 / 4.33 |
| model against transistors, full / economy (ppm) | 14.5 / 11.1 | 27.2 / 14.2 | 33.3 / 55.4 | 21.9 / 55.4 |
| model start-up to 90%, economy (us) | 8.4 | 5.8 | 13.4 | 6.6 |
| phase noise at 100 kHz, full mode, with flicker / white (dBc/Hz) | -149.9 / -154.3 | -148.9 / -153.6 | -148.1 / -152.3 | -149.8 / -154.7 |

The crossings (doc/crossings.rst, make crossings on commit e8f903d, same circuit) add two misses
that stand in signoff/pending: the least economy gain over the codes is 1.15 at ff, 125 C,
1.62 V, res and cap high and 1.23 at ss, 125 C, 1.62 V, res and cap high, and the full-mode tail
leaves saturation by 23 mV at ss, 125 C, 1.62 V, res and cap high. doc/design_review.rst holds
the review of the bias block with its runs, and signoff/attempts/loop_4.md the map that chose it.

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

The .ci/run above took 2,353 s of wall time (39 minutes) and 275 CPU-minutes on the 8-core
machine, as the script prints them, against 20 minutes and 140 CPU-minutes; this stands in
signoff/pending. `signoff run signoff/osc_core.toml` ran on one core beside the other
configuration on eight. Each bench's run time, summed over its runs, from the run folders by
`python3 doc/bench_times.py` (ngspice runs single-threaded, so each is close to its CPU time, and
the command benches include their block runs):

| Configuration | Bench | Runs | Run time (s) |
|---|---|---|---|
| bobreso | bias_startup | 4 | 9 |
| bobreso | duty | 20 | 3794 |
| bobreso | headroom | 4 | 507 |
| bobreso | idd | 1 | 4 |
| bobreso | loop | 4 | 268 |
| bobreso | model | 4 | 2321 |
| bobreso | model_growth | 4 | 64 |
| bobreso | model_startup | 4 | 331 |
| bobreso | noise | 4 | 177 |
| bobreso | osc | 4 | 2346 |
| bobreso | push | 4 | 2345 |
| bobreso | startup | 4 | 329 |
| bobreso | tempco | 4 | 3758 |
| bobreso | transformer | 4 | 3 |
| bobreso | planted faults (wall time of the check) | 3 | 68 |
| osc_core | loop | 4 | 543 |
| osc_core | DRC, extraction and LVS (wall time of the checks) | 1 | 218 |
| osc_core | planted fault (wall time of the check) | 1 | 58 |

Run one or two at a time beside other work, the benches of the attempt-3 core took 387 s (osc),
605 s (tempco), 111 s (one duty sample) and 404 s (model) at tt, and an 8 ns run of the osc deck
at tt took 12.3 s on this core against 10.8 s on that one, so most of the excess is eight ngspice
runs sharing the machine. On a 2-core machine the 275
CPU-minutes would take about 140 minutes (an estimate, the CPU time over two cores, not a run),
past CI's two hours; with the single-run times it would be about 70 minutes. The longest single
run is tempco at one corner, about 16 minutes in this run.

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
| `make warp-BENCH` | the bench at its own maximum step and at a finer one, at `CORNER` (osc, push, tempco, duty, model, headroom, startup, model_startup, model_growth) |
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
