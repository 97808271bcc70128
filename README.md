# Bobreso

Bobreso is a 600 MHz series-resonance FBAR oscillator for SKY130, the quartz-free clock of an
automotive sensor-interface chip. A low-threshold NMOS cross-coupled pair is degenerated at its
sources by an off-die FBAR, reached through on-die series MIM capacitors. The series capacitors
work as a capacitive transformer: they lift the compound motional resistance from 1 ohm to about
51 ohm and the series resonance to f_s' = 606.431 MHz, so a pair of a few milliamperes loads the
resonator to about half its unloaded Q. A switched MIM bank on the drains holds down the
spurious mode above f_p, a cascoded mirror sets the tail current (2.2 mA a side in economy,
5.2 mA in full) and carries the mode pin, and a CML-to-CMOS buffer drives the clock. The core
(pair, series capacitors, bank and mirror) is drawn in Magic, and every bench simulates its
extraction.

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
              tail                       tail         tail_mirror: 20 uA in, mode pin
                |                          |
        vss ----+--------------------------+---- vss
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| iref | input | 20 uA reference current, sunk by the pin |
| full | input | static strap: 1 selects full mode, 0 economy mode |
| cl[2:0] | input | C_L code, 50 fF a step on each drain; 0 is the default |
| xa, xb | analog | resonator terminals, behind the on-die C_s |
| clk | output | CMOS clock into 50 fF |

## Results

The table below is spec/table.md of `signoff run signoff/bobreso.toml` in the .ci/run on a clean
clone of commit 92c3585, with an empty HOME and shared/ beside it, copied as the command wrote
it. Every bench simulates the extracted core (the C-only extraction of the drawn osc_core). The
clock buffer is not drawn and stays a schematic with its estimated wire loads, so signoff marks
each row whose bench holds the buffer as "on the schematic". No figure comes from the model,
which does not exist yet. The run ended SIGNOFF OPEN for signoff/bobreso.toml, every failing
item being on signoff/pending, and SIGNOFF PASS for signoff/osc_core.toml (zero DRC errors in
Magic and KLayout, LVS matched, spurious_mode_drawn -6.49 dB at ss_cold).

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
| model: 90% of settled amplitude after a 100 uV differential kick, economy mode | at most 20 |  | us |  |  |  | not measured |
| transistors: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.3145 |  | ss_hot | 1.3145 | 2.6407 | met on the schematic |
| output duty cycle under fixed-seed mismatch, full mode | at least 45, at most 55 | 52.507 | % | tt sample 15 | 48.544 | 52.507 | met on the schematic |
| output duty cycle under fixed-seed mismatch, economy mode | at least 45, at most 55 | 53.997 | % | tt sample 15 | 48.002 | 53.997 | met on the schematic |
| output duty cycle, full mode | at least 45, at most 55 | 50.885 | % | ss_hot | 49.603 | 50.885 | met on the schematic |
| output duty cycle, economy mode | at least 45, at most 55 | 50.908 | % | ss_hot | 49.653 | 50.908 | met on the schematic |
| supply current at 1.8 V, 27 C, full mode | at most 13 | 11.646 | mA | tt | 11.646 | 11.646 | met on the schematic |
| supply current at 1.8 V, 27 C, economy mode | at most 6 | 5.4389 | mA | tt | 5.4389 | 5.4389 | met on the schematic |
| model frequency against the transistors, full mode | at most 200 |  | ppm |  |  |  | not measured |
| model frequency against the transistors, economy mode | at most 200 |  | ppm |  |  |  | not measured |
| computed R_s' against an ngspice AC sweep of the network | at most 1 | 0.07413 | % | ss_cold | 0.0533 | 0.07413 | met |
| computed f_s' against an ngspice AC sweep of the network | at most 50 | 3.678 | ppm | ss_cold | 2.683 | 3.678 | met |
| Leeson estimate from .noise of the opened loop, 100 kHz offset, full mode | at most -125 |  | dBc/Hz |  |  |  | not measured (stretch) |
| envelope over the timed window over that just after the kick, full mode | at least 1 | 1.0051 |  | ss_hot | 1.0051 | 1.0278 | met on the schematic |
| envelope change between the halves of the timed window, full mode | at least -2, at most 2 | 0.48243 | % | tt | 0.090816 | 0.48243 | met on the schematic |
| envelope over the timed window over that just after the kick, economy mode | at least 1 | 1.0197 |  | ss_hot | 1.0197 | 1.0412 | met on the schematic |
| envelope change between the halves of the timed window, economy mode | at least -2, at most 2 | 1.1761 | % | tt | 0.74899 | 1.1761 | met on the schematic |

loop_gain_econ stays missed after three recorded attempts (signoff/attempts, doc/loop_window.rst).
The frequencies per corner, from the post-processing logs of the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output clock against f_s', full mode (ppm) | -581 | -959 | -303 | -911 |
| oscillation against f_s', economy mode (ppm) | -1438 | -2172 | -917 | -2026 |
| supply pushing, full mode (ppm/V) | 47 | 110 | 26 | 24 |
| span over -40 to 125 C, full / economy (ppm) | 45 / 117 | 94 / 193 | 30 / 89 | 51 / 124 |
| broken-loop gain, economy / full, code 0 | 1.57 / 1.68 | 1.68 / 2.34 | 1.30 / 1.16 | 1.66 / 2.20 |

doc/extraction.rst sets these figures beside the schematic. doc/crossings.rst holds each block's
shortest bench at ten crossings of process, supply, temperature and passives, run outside CI,
with the full-mode tail headroom (16 mV at ss, -40 C, 1.62 V on the schematic).

### CI time

The .ci/run above took 1,092 s of wall time (18 minutes) and 130 CPU-minutes on the 8-core
machine, as the script prints them. `signoff run signoff/osc_core.toml` ran on one core beside
the other configuration on seven. Each bench's run time, summed over its runs, from the run
folders by `python3 doc/bench_times.py` (ngspice runs single-threaded, so each is close to its CPU
time):

| Configuration | Bench | Runs | Run time (s) |
|---|---|---|---|
| bobreso | duty | 20 | 1762 |
| bobreso | loop | 4 | 644 |
| bobreso | osc | 4 | 1104 |
| bobreso | push | 4 | 1180 |
| bobreso | startup | 4 | 364 |
| bobreso | tempco | 4 | 1971 |
| bobreso | transformer | 4 | 3 |
| osc_core | loop | 4 | 895 |
| osc_core | DRC, extraction and LVS | 1 | 183 |

On a 2-core machine the same 130 CPU-minutes would take about 65 minutes (an estimate, the CPU
time over two cores, not a run), inside CI's two hours. The longest single run is tempco at one
corner, about 8 minutes.

## Use

The project needs ngspice, Magic, Netgen and KLayout, Python 3 with numpy and pytest, the SKY130
kit under `$PDK_ROOT`, and the sign-off command `signoff`. The last line that `signoff run`
prints decides the state of the design: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the list of open items, `signoff/pending`. `make test` runs both
configurations, so the last line it prints is the verdict of signoff/osc_core.toml, and the
verdict of signoff/bobreso.toml stands above it.

```
make sim       # the whole IP at the typical corner, both modes (signoff sim, bench osc)
make layout    # draws osc_core and writes build/layout/osc_core.gds and its extraction
make test      # unit tests, the layout, then signoff run on signoff/bobreso.toml and signoff/osc_core.toml
```

Targets outside CI, whose results are recorded in doc/:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench and the tail headroom at ten crossings of process, supply, temperature and passives (doc/crossings.rst) |
| `make warp` | osc at 2.5 and 5 ps of maximum step |
| `make warp-push` | push and tempco at 5 and 10 ps, whose differences the step must not move |
| `make loop-map` | the broken loop at the four corners |
| `make datasheet` | the datasheet plots, loop map and bench times from the last sign-off run |

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | one block a file: cross_pair, series_cap, load_bank, tail_mirror, clock_buffer, osc_core, bobreso and the estimated wire loads outside the drawn core |
| layout/ | the Magic script that draws osc_core |
| benches/ | ngspice decks, the shared resonator with its package, the kick search, and the block benches |
| bobreso/ | Python: the transformer computation and the measurements of the benches |
| crossings/ | the configuration of the crossings and the script that tabulates them |
| tests/ | pytest, with the inputs it writes itself in tests/cases |
| signoff/ | the configurations, the locked limits, the open items and the recorded attempts |
| doc/ | datasheet and design notes: loop window, crossings, design review, failures |

The Verilog-A model, the noise estimate and the planted faults do not exist yet. Their rows are
open items.
