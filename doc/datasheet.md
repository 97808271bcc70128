# Bobreso datasheet

Bobreso is a 600 MHz series-resonance FBAR oscillator for SKY130. It holds its frequency to the
off-die resonator's compound series resonance, f_s' = 606.431 MHz with the drawn 1.75 pF series
capacitors, from -40 to 125 C and over 1.62 to 1.98 V. A mode pin selects the full mode, for the
lowest phase noise, or the economy mode.

The core (pair, series capacitors, load bank and tail mirror) is drawn, and every figure below
comes from its C-only extraction, with the clock buffer as a schematic and estimated wire loads
outside the core, simulated by RUN_LABEL. signoff prints such rows as "on the schematic"
because the clock buffer is not drawn. The rows of the broken loop hold the core alone and are
wholly extracted. No figure comes from the model, which does not exist yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| iref | input | 20 uA reference current, sunk by the pin |
| full | input | static strap: 1 selects full mode, 0 economy mode |
| cl[2:0] | input | static strap: C_L code, 50 fF a step on each drain; 0 is the default |
| xa, xb | analog | resonator terminals, behind the on-die C_s |
| clk | output | CMOS clock into 50 fF |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Reference current | 20 uA into iref |
| Resonator | mBVD, C0 = 5.3 pF, Rm = 1 ohm, Q = 2000 at 600 MHz, with 0.5 nH and 0.2 pF per pin |
| Output load | 50 fF |
| C_L code | 0 (default) to 7; see the known limits for economy mode at 125 C |
| Core current | 2.2 mA a side in economy, 5.2 mA in full (0.42 of the full-mode core current) |
| Core area | 75,366 um2 (drawn osc_core) |

## Specification

TABLE

## Curves

![Broken-loop gain and phase at tt, code 0, both modes](loop_gain.png)

The broken-loop gain |A|^2 peaks at the compound series resonance, where the phase of A falls
through zero. The other zero-phase crossing lies near 1.1 GHz in economy mode and 2 GHz in full
mode.

![Differential drain swing after the start at tt](drain_swing.png)

Each run starts a few percent below its own settled swing, found by short pilot runs from the
operating point, so the envelope is flat well before the timed window of 200 cycles.

![Layout of osc_core](osc_core_layout.png)

## Known limits of this release

- The economy loop gain is below the required 2: 1.30 at ss_hot on the extracted core, after
  three recorded attempts (doc/loop_window.rst).
- On the extracted core at 125 C with tt or ff transistors, the economy loop gain at C_L code 7
  falls below 1 (0.76 at ff with res and cap high), so the economy mode should be used at the
  lower codes there. Code 0 stays above 1 (1.05).
- The tail headroom is checked on the schematic only (16 mV at ss, -40 C, 1.62 V), because the
  extracted netlist does not keep the tail's device names.
- The mode pin is a static strap. A mode change while the clock runs is not characterised.
- The Verilog-A model, the phase-noise estimate and the planted faults are not built yet.
