# Bobreso

Bobreso is a 600 MHz series-resonance FBAR oscillator for SKY130, the quartz-free clock of an
automotive sensor-interface chip. An NMOS cross-coupled pair is degenerated at its sources by an
off-die FBAR, reached through on-die series MIM capacitors. The series capacitors work as a
capacitive transformer: they lift the compound motional resistance from 1 ohm to about 51 ohm
and the series resonance to f_s' = 606.431 MHz, so a pair of a few milliamperes loads the
resonator to about half its unloaded Q. A switched MIM bank on the drains holds down the
spurious mode above f_p, a cascoded mirror sets the tail current and carries the mode pin, and a
CML-to-CMOS buffer drives the clock.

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

RESULTS_HERE

## Use

The project needs ngspice, Python 3 with numpy and pytest, the SKY130 kit under `$PDK_ROOT`,
and the sign-off command `signoff`. The last line that `signoff run` prints decides the state of
the design: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list of open items, `signoff/pending`.

```
make sim     # the whole IP at the typical corner, both modes (signoff sim, bench osc)
make test    # unit tests of the measurement code, then signoff run over every corner
```

Other targets: `make warp` runs the osc bench at 2.5 and 5 ps of maximum step (the integration
warp, too long for CI), and `make loop-map` maps the broken loop at every corner.

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | one block a file: cross_pair, series_cap, load_bank, tail_mirror, clock_buffer, osc_core, bobreso and the estimated wire loads |
| benches/ | ngspice decks, the shared resonator with its package, and the block benches |
| bobreso/ | Python: the transformer computation and the measurements of the benches |
| tests/ | pytest, with the inputs it writes itself in tests/cases |
| signoff/ | the configuration, the locked limits, the open items and the recorded attempts |
| doc/ | design notes: loop window, design review, failures |

The core is not drawn yet, and the Verilog-A model does not exist yet. Their rows are open
items, as are the planted faults.
