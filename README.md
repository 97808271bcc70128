# Bobreso

Bobreso is a 600 MHz FBAR oscillator for SKY130, delivered as one drawn macro, bobreso, of
296.1 by 386.7 um (114,500 um2). `make layout` writes its GDS, a LEF abstract and its extraction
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
falls with res high and at 1.62 V and so holds the drop on the full-mode load (4.1 mA a side at
tt). In economy it takes half a copy of iref plus a PTAT current, so the economy tail rises with
temperature where the pair's gm falls (2.45 mA a side at tt, 2.1 to 2.8 mA over the corners).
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
        vss ----+--------------------------+---- vss  full, iref/2 + PTAT in economy
```

## Results

The table below is spec/table.md of `signoff run signoff/bobreso.toml` in the .ci/run on a clean
clone of commit fedd8bb, with an empty HOME and shared/ beside it, copied as the command wrote
it. Every bench simulates the extracted core (the C-only extraction of the drawn osc_core). The
clock buffer is not drawn and stays a schematic with its estimated wire loads, so signoff marks
each row whose bench holds the buffer as "on the schematic". The bias start-up rows simulate the
gm_bias and tail_mirror schematics alone. The model rows come from the Verilog-A model, whose
parameters each bench takes from its own runs of the pair, the bias block, the tail mirror and
the extracted core at the corner (doc/model.rst). signoff/bobreso.toml ended SIGNOFF OPEN, with
41 of 42 rows met and all three of its planted faults caught. The one miss is loop_gain_econ,
which the lock lists as out of reach and signoff/pending holds. signoff/osc_core.toml ended
SIGNOFF PASS in the same run (zero DRC errors in Magic and KLayout, LVS matched,
spurious_mode_drawn met, the bank_contact fault caught). After that run only the docs, the plots
and the figures quoted in signoff/pending changed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output clock frequency against the computed f_s', full mode, typical | at most 3000 | 830.4 | ppm | tt | 830.4 | 830.4 | met on the schematic |
| output clock frequency against the computed f_s', full mode | at most 3000 | 1311.8 | ppm | ss_cold | 477.77 | 1311.8 | met on the schematic |
| oscillation frequency against the computed f_s', full mode | at most 3000 | 1312.1 | ppm | ss_cold | 481.8 | 1312.1 | met on the schematic |
| oscillation frequency against the computed f_s', economy mode | at most 3000 | 2241.6 | ppm | ss_cold | 924.14 | 2241.6 | met on the schematic |
| supply pushing over 1.62 to 1.98 V, full mode | at most 500 | 90.344 | ppm/V | ss_cold | 57.529 | 90.344 | met on the schematic |
| frequency span over -40 to 125 C, full mode | at most 1000 | 132.87 | ppm | ss_cold | 50.298 | 132.87 | met on the schematic |
| frequency span over -40 to 125 C, economy mode | at most 1000 | 199.83 | ppm | ss_cold | 81.661 | 199.83 | met on the schematic |
| broken-loop gain at the zero-phase crossing nearest f_s', economy mode, default C_L code | at least 2 | 1.5784 |  | ss_hot | 1.5784 | 1.7448 | missed |
| highest broken-loop gain at any other zero-phase crossing, both modes, every C_L code | at most -6 | -6.4337 | dB | ss_cold | -7.4367 | -6.4337 | met |
| model: 90% of settled amplitude after a 100 uV differential kick, economy mode | at most 20 | 13.229 | us | ss_hot | 5.6676 | 13.229 | met on the schematic |
| transistors: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.6 |  | ss_hot | 1.6 | 2.9116 | met on the schematic |
| output duty cycle under fixed-seed mismatch, full mode | at least 45, at most 55 | 52.781 | % | tt sample 11 | 48.7 | 52.781 | met on the schematic |
| output duty cycle under fixed-seed mismatch, economy mode | at least 45, at most 55 | 46.55 | % | tt sample 13 | 46.55 | 53.408 | met on the schematic |
| output duty cycle, full mode | at least 45, at most 55 | 50.878 | % | ss_hot | 49.649 | 50.878 | met on the schematic |
| output duty cycle, economy mode | at least 45, at most 55 | 50.895 | % | ss_hot | 49.696 | 50.895 | met on the schematic |
| supply current at 1.8 V, 27 C, full mode | at most 13 | 8.8564 | mA | tt | 8.8564 | 8.8564 | met on the schematic |
| supply current at 1.8 V, 27 C, economy mode | at most 6 | 5.4128 | mA | tt | 5.4128 | 5.4128 | met on the schematic |
| model frequency against the transistors, full mode | at most 200 | 43.471 | ppm | ss_hot | 12.728 | 43.471 | met on the schematic |
| model frequency against the transistors, economy mode | at most 200 | 55.717 | ppm | ss_hot | 10.886 | 55.717 | met on the schematic |
| computed R_s' against an ngspice AC sweep of the network | at most 1 | 0.07413 | % | ss_cold | 0.0533 | 0.07413 | met |
| computed f_s' against an ngspice AC sweep of the network | at most 50 | 3.678 | ppm | ss_cold | 2.683 | 3.678 | met |
| Leeson estimate from .noise of the opened loop, 100 kHz offset, full mode | at most -125 | -147.79 | dBc/Hz | ss_cold | -149.67 | -147.79 | met on the schematic (stretch) |
| envelope over the timed window over that just after the kick, full mode | at least 1 | 1.0152 |  | ss_cold | 1.0152 | 1.0301 | met on the schematic |
| envelope change between the halves of the timed window, full mode | at least -2, at most 2 | 0.78631 | % | ss_hot | 0.041685 | 0.78631 | met on the schematic |
| envelope over the timed window over that just after the kick, economy mode | at least 1 | 1.0324 |  | ss_hot | 1.0324 | 1.0403 | met on the schematic |
| envelope change between the halves of the timed window, economy mode | at least -2, at most 2 | 1.1277 | % | ss_hot | 0.61237 | 1.1277 | met on the schematic |
| least broken-loop gain over the eight C_L codes, economy mode | at least 1.3 | 1.546 |  | ss_hot | 1.546 | 1.6973 | met |
| least broken-loop gain over the eight C_L codes, full mode | at least 1.3 | 1.4658 |  | ss_hot | 1.4658 | 2.3994 | met |
| reference and tail current at the end of a 1 us supply ramp over their operating point, full mode | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| reference and tail current at the end of a 1 us supply ramp over their operating point, economy mode | at least 0.95 | 0.99998 |  | tt | 0.99998 | 1 | met |
| reference and tail current at the end of a 200 us supply ramp over their operating point, full mode | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| reference and tail current at the end of a 200 us supply ramp over their operating point, economy mode | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| PTAT core's own branch current at the end of a 1 us supply ramp over its operating point | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| PTAT core's own branch current at the end of a 200 us supply ramp over its operating point | at least 0.95 | 1 |  | tt | 1 | 1 | met |
| time for the reference and tail currents to reach 95% of their final value, 1 us ramp | at most 2 | 1.2883 | us | ss_cold | 1.0915 | 1.2883 | met |
| time for the reference and tail currents to reach 95% of their final value, 200 us ramp | at most 210 | 191.71 | us | ss_cold | 188.91 | 191.71 | met |
| largest reference current with iref open, either ramp | at most 2 | 0.10313 | uA | ff_cold | 0.094607 | 0.10313 | met |
| largest tail current with iref open, either ramp | at most 1 | 0.047683 | uA | ss_hot | 0.012478 | 0.047683 | met |
| least vds - vdsat of the full-mode tail devices over the settled swing | at least 0 | 0.029274 | V | ss_cold | 0.029274 | 0.059 | met on the schematic |
| least vds - vdsat of the economy-mode tail devices over the settled swing | at least 0 | 0.036909 | V | ss_cold | 0.036909 | 0.071321 | met on the schematic |
| supply current at rest, no kick, 1.8 V, 27 C, full mode | at most 13 | 9.2125 | mA | tt | 9.2125 | 9.2125 | met on the schematic |
| supply current at rest, no kick, 1.8 V, 27 C, economy mode | at most 6 | 5.778 | mA | tt | 5.778 | 5.778 | met on the schematic |
| model: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.615 |  | ss_hot | 1.615 | 2.8147 | met on the schematic |

The figures per corner, from the logs of the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output clock against f_s', full mode (ppm) | 830 | 1312 | 478 | 1230 |
| oscillation against f_s', economy mode (ppm) | 1468 | 2242 | 924 | 2108 |
| supply pushing, full mode (ppm/V) | 70 | 90 | 58 | 87 |
| span over -40 to 125 C, full / economy (ppm) | 77 / 113 | 133 / 200 | 50 / 82 | 93 / 129 |
| broken-loop gain, economy / full, code 0 | 1.74 / 2.01 | 1.73 / 2.32 | 1.58 / 1.48 | 1.73 / 2.43 |
| least gain over the codes, economy / full | 1.70 / 1.99 | 1.67 / 2.29 | 1.55 / 1.47 | 1.67 / 2.40 |
| highest spur (dB) | -7.17 | -6.43 | -7.44 | -7.00 |
| tail margin, full / economy (mV) | 54.7 / 60.6 | 29.3 / 36.9 | 59.0 / 71.3 | 51.2 / 54.0 |
| full-mode reference / core tail (uA / mA) | 20.2 / 8.25 | 16.9 / 6.92 | 20.0 / 8.28 | 20.3 / 8.16 |
| economy reference / core tail (uA / mA) | 21.7 / 4.90 | 18.8 / 4.24 | 24.7 / 5.67 | 19.8 / 4.38 |
| model against transistors, full / economy (ppm) | 28.5 / 14.9 | 36.7 / 10.9 | 43.5 / 55.7 | 12.7 / 31.6 |
| model start-up to 90%, economy (us) | 8.3 | 5.7 | 13.2 | 6.5 |
| phase noise at 100 kHz, full mode, with flicker / white (dBc/Hz) | -149.7 / -154.1 | -147.8 / -152.2 | -148.0 / -152.2 | -149.5 / -154.4 |

The crossings (doc/crossings.rst, make crossings on commit 480f2b0, the same circuit) add one
miss that stands in signoff/pending: the least economy gain over the codes is 1.17 at ff, 125 C,
1.62 V, res and cap high and 1.24 at ss, 125 C, 1.62 V, res and cap high. The full-mode tail
keeps 29.3 mV or more at every crossing, and the tail carries at most 0.09 uA with iref open.
doc/design_review.rst holds the reviews of the bias block and of its supply share with their
runs, and signoff/attempts/loop_4.md the map that chose the bias block.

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

The .ci/run above took 947 s of wall time (16 minutes) and 103 CPU-minutes on the 8-core
machine, as the script prints them, against 20 minutes and 140 CPU-minutes.
`signoff run signoff/osc_core.toml` ran on one core beside the other configuration on eight.
The script samples every ngspice process's CPU time from /proc once a second
(doc/bench_cpu.py) and prints it by bench, which gives the table below. A run shorter than the
sampling period can be missed (the transformer bench shows one of its four runs), and the command
benches include their block runs. The other 7 CPU-minutes or so are Magic, Netgen, KLayout, signoff
and Python.

| Configuration | Bench | Runs | CPU time (s) |
|---|---|---|---|
| bobreso | bias_startup | 4 | 8 |
| bobreso | duty | 20 | 697 |
| bobreso | headroom | 4 | 159 |
| bobreso | idd | 1 | 2 |
| bobreso | loop | 4 | 297 |
| bobreso | model | 4 | 512 |
| bobreso | model_growth | 4 | 38 |
| bobreso | model_startup | 4 | 168 |
| bobreso | noise | 4 | 111 |
| bobreso | osc | 4 | 1057 |
| bobreso | planted faults | 9 | 45 |
| bobreso | push | 4 | 978 |
| bobreso | startup | 4 | 133 |
| bobreso | tempco | 4 | 1291 |
| bobreso | transformer | 1 | 0 |
| osc_core | loop | 4 | 298 |
| all | | 79 | 5792 |

The longest single run was tempco at ff_cold, 380 s of wall time. On a 2-core machine the 103 CPU-minutes
would take about 52 minutes (an estimate, the CPU time over two cores, not a run), and about 72
minutes on a machine 40% slower. Each bench takes the longest maximum step that moves none of
its rows by a tenth of that row's margin, recorded by `make warp-BENCH` in the bench's comment:
20 ps for duty, push, tempco, model, headroom and both start-up runs, and 7 ps for osc, whose
absolute frequency the trapezoidal rule reads low by (omega h)^2 / 12, 59 ppm at 7 ps.

## Use

The project needs ngspice, OpenVAF, Magic, Netgen and KLayout, Python 3 with numpy and pytest, the SKY130
kit under `$PDK_ROOT`, and the sign-off command `signoff`. The last line that `signoff run`
prints decides the state of the design: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the list of open items, `signoff/pending`. `make test` runs the three
configurations, so the last line it prints is the verdict of signoff/osc_core.toml, with those of
signoff/clock_buffer.toml and signoff/bobreso.toml above it.

```
make sim       # the whole IP at the typical corner, both modes (signoff sim, bench osc); builds the layout and model first
make layout    # draws osc_core and the clock buffer, and writes their GDS and the core's extraction
make model     # compiles model/bobreso_core.va with OpenVAF into build/model/bobreso_core.osdi
make test      # the model, unit tests, the layout, then signoff run on both configurations
```

Targets outside CI, whose results are recorded in doc/:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench, the broken loop, the tail headroom and the bias start-up at eleven crossings of process, supply, temperature and passives, on the drawn core (doc/crossings.rst) |
| `make review-cases` | a mode switch from economy to full while running, and an open iref pin then connected (doc/design_review.rst) |
| `make warp-BENCH` | the bench at its own maximum step and at a finer one, at `CORNER` (osc, push, tempco, duty, model, headroom, startup, model_startup, model_growth, and block_clock_buffer of signoff/clock_buffer.toml) |
| `make loop-map` | the broken loop at the four corners |
| `make datasheet` | the datasheet plots, specification and mode tables, loop map and bench times from the last sign-off run |

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | one block a file: cross_pair, series_cap, load_bank, gm_bias, tail_mirror, clock_buffer, osc_core, bobreso and the estimated wire loads outside the drawn core |
| layout/ | the Magic scripts that draw osc_core and clock_buffer with the procedures of draw.tcl, and the script of a picture |
| model/ | the Verilog-A model of the core |
| benches/ | ngspice decks, the shared resonator with its package, the kick search, the block benches, and the decks that the command benches fill in at their fields in double angle brackets |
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
