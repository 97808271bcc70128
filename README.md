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
| full | input | 1 selects full mode, 0 economy mode |
| cl[2:0] | input | C_L code, 50 fF a step on each drain; 0 is the default |
| xa, xb | analog | resonator terminals, behind the on-die C_s |
| clk | output | CMOS clock into 50 fF |

## Results

The table below is spec/table.md of `signoff run signoff/bobreso.toml` on a clean clone of
commit 26aa485, copied as the command wrote it. Every figure comes from the schematic
(transistors, kit passives and estimated wire loads). None comes from an extracted layout,
because the core is not drawn yet, and none from the model, which does not exist yet. The
verdict of that run was SIGNOFF FAIL, because the open items were not yet listed in
signoff/pending. With them listed, the same CI run on a clean clone of commit dee170f gave the
same figures and ended SIGNOFF OPEN (exit 0) in 48 minutes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output clock frequency against the computed f_s', full mode, typical | at most 3000 | 614.77 | ppm | tt | 614.77 | 614.77 | met on the schematic |
| output clock frequency against the computed f_s', full mode | at most 3000 |  | ppm |  |  |  | not measured |
| oscillation frequency against the computed f_s', full mode | at most 3000 |  | ppm |  |  |  | not measured |
| oscillation frequency against the computed f_s', economy mode | at most 3000 |  | ppm |  |  |  | not measured |
| supply pushing over 1.62 to 1.98 V, full mode | at most 500 |  | ppm/V |  |  |  | not measured |
| frequency span over -40 to 125 C, full mode | at most 1000 |  | ppm |  |  |  | not measured |
| frequency span over -40 to 125 C, economy mode | at most 1000 |  | ppm |  |  |  | not measured |
| broken-loop gain at the zero-phase crossing nearest f_s', economy mode, default C_L code | at least 2 | 1.0826 |  | ss_hot | 1.0826 | 1.5943 | missed on the schematic |
| highest broken-loop gain at any other zero-phase crossing, both modes, every C_L code | at most -6 | -6.6971 | dB | ss_cold | -8.6883 | -6.6971 | met on the schematic |
| model: 90% of settled amplitude after a 100 uV differential kick, economy mode | at most 20 |  | us |  |  |  | not measured |
| transistors: envelope over cycles 280 to 300 over that of cycles 20 to 40 after a 100 uV differential kick, economy mode | at least 1.1 | 1.0476 |  | ss_hot | 1.0476 | 2.4059 | missed on the schematic |
| output duty cycle under fixed-seed mismatch, full mode | at least 45, at most 55 | 51.055 | % | tt sample 6 | 49.923 | 51.055 | met on the schematic |
| output duty cycle under fixed-seed mismatch, economy mode | at least 45, at most 55 | 51.423 | % | tt sample 10 | 49.287 | 51.423 | met on the schematic |
| output duty cycle, full mode | at least 45, at most 55 | 50.904 | % | ss_hot | 49.726 | 50.904 | met on the schematic |
| output duty cycle, economy mode | at least 45, at most 55 | 50.961 | % | ss_hot | 49.78 | 50.961 | met on the schematic |
| supply current at 1.8 V, 27 C, full mode | at most 13 | 10.052 | mA | tt | 10.052 | 10.052 | met on the schematic |
| supply current at 1.8 V, 27 C, economy mode | at most 6 | 3.9575 | mA | tt | 3.9575 | 3.9575 | met on the schematic |
| model frequency against the transistors, full mode | at most 200 |  | ppm |  |  |  | not measured |
| model frequency against the transistors, economy mode | at most 200 |  | ppm |  |  |  | not measured |
| computed R_s' against an ngspice AC sweep of the network | at most 1 | 0.07413 | % | ss_cold | 0.0533 | 0.07413 | met |
| computed f_s' against an ngspice AC sweep of the network | at most 50 | 3.678 | ppm | ss_cold | 2.683 | 3.678 | met |
| Leeson estimate from .noise of the opened loop, 100 kHz offset, full mode | at most -125 |  | dBc/Hz |  |  |  | not measured (stretch) |
| envelope over the timed window over that just after the kick, full mode | at least 1 | 1.005 |  | ff_cold | 1.005 | 1.6386 | met on the schematic |
| envelope change between the halves of the timed window, full mode | at least -2, at most 2 | 9.0961 | % | ss_cold | 0.001835 | 9.0961 | missed on the schematic |
| envelope over the timed window over that just after the kick, economy mode | at least 1 | 0.90539 |  | ss_hot | 0.90539 | 1.1366 | missed on the schematic |
| envelope change between the halves of the timed window, economy mode | at least -2, at most 2 | -1.6495 | % | ss_hot | -1.6495 | 1.0394 | met on the schematic |

A row that misses a value at one corner is shown as not measured. The frequencies that were
measured, from the post-processing logs of the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output clock against f_s', full mode (ppm) | -615 | not settled | -312 | -940 |
| oscillation against f_s', full mode (ppm) | -617 | not settled | -316 | -940 |
| oscillation against f_s', economy mode (ppm) | -1490 | not settled | not settled | -2158 |
| supply pushing, full mode (ppm/V) | 60 | not settled | 38 | 38 |
| span over -40 to 125 C, full mode (ppm) | 59 | not settled | not settled | not settled |
| broken-loop gain, economy, code 0 | 1.31 | 1.40 | 1.08 | 1.59 |
| broken-loop gain, full, code 0 | 1.72 | 2.30 | 1.28 | 2.30 |

"Not settled" means that the envelope was still moving in the timed window, so no frequency
was given (see doc/failures.rst). The open items are listed in signoff/pending, with their
figures.

### Integration warp

The osc bench at tt with a maximum step of 2.5 ps (`make warp`) reads -596.6 ppm in full mode
and -1466.9 ppm in economy, against -616.9 ppm and -1489.5 ppm at 5 ps. The 5 ps step lowers
the frequency by 20 to 23 ppm against 2.5 ps, about 27 to 30 ppm against a vanishing step.

### CI time

The whole CI run on the 8-core machine took 48 minutes of wall time (2,899 s for `make test`)
and 348 minutes of CPU. Each bench's simulation time, summed over its runs (single-threaded
ngspice, so close to its CPU time), from the run folder by `python3 doc/bench_times.py`:

| Bench | Runs | Run time (s) |
|---|---|---|
| duty | 20 | 3875 |
| loop | 4 | 435 |
| osc | 4 | 3274 |
| push | 4 | 5333 |
| startup | 4 | 506 |
| tempco | 4 | 7923 |
| transformer | 4 | 3 |
| all | 44 | 21348 |

The CI time is above the 30 minutes aimed at. The clock buffer takes about 60% of every
transient step, and tempco runs three 1.1 us transients of two oscillators for each corner.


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
