import argparse
import math
import sys
from pathlib import Path

import numpy as np

from bobreso import command, network, rawfile
from bobreso.command import BenchError
from bobreso.measure import MeasurementError, cycle_amplitudes, zero_phase_crossings

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
SERIES_CAP = 1.75e-12
CELL = "osc_core"
DRAINS = ("dp", "dn")

# BENCH SETTINGS
OFFSET = 100e3
SWEEP_START = 604.5e6
SWEEP_STOP = 608.5e6
SWEEP_POINTS = 401
SLOPE_POINTS = 8
PROBE_FREQUENCY = 606e6
PROBE_WIDTH = 5.73
PROBE_LENGTH = 3.15
NYQUIST_TOLERANCE = 0.05
CARRIER_STOP = 40e-9
CARRIER_WINDOW = 20e-9
CARRIER_FLATNESS_PCT = 2.0
FLICKER_START = 1e3
FLICKER_STOP = 100e6
FLICKER_POINTS = 20               # a decade
PAIR_DEVICE = "onoise.m.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt"
RESONATOR_FILE = Path("benches/resonator.spice")
BOBRESO_FILE = Path("cells/bobreso.spice")
FIXTURE_FILE = Path("benches/fixture.spice")
KICK_FILE = Path("benches/kick_search.spice")

LOOP_DECK = """\
Bobreso opened loop, noise at the zero-phase crossing, full mode, C_L code 0
.include "{header}"
.include "{netlist}"
.include "{resonator}"
* The header's options select KLU, under which ngspice refuses .noise. A later option line
* wins, so this deck goes back to the Sparse 1.3 solver.
.option sparse

* SUPPLY, REFERENCES AND STRAPS
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.2
vfull full_drive 0 {{vdd}}
rfull full_drive full 1k
rcode2 cl2 0 1k
rcode1 cl1 0 1k
rcode0 cl0 0 1k
iref_a vdd iref_a 20u
rref_a vdd iref_a 5meg
iref_b vdd iref_b 20u
rref_b vdd iref_b 5meg
iref_c vdd iref_c 20u
rref_c vdd iref_c 5meg

* BROKEN LOOP
* as in benches/loop.sp: core a is driven at its gates, and whole replicas b and c load its drains
xcore_a vdd 0 iref_a full cl2 cl1 cl0 dp_a dn_a gp_a gn_a xa_a xb_a osc_core
xfbar_a xa_a xb_a 0 fbar_package
xcore_b vdd 0 iref_b full cl2 cl1 cl0 dp_b dn_b dn_a dp_a xa_b xb_b osc_core
xfbar_b xa_b xb_b 0 fbar_package
xcore_c vdd 0 iref_c full cl2 cl1 cl0 dp_c dn_c dn_b dp_b xa_c xb_c osc_core
xfbar_c xa_c xb_c 0 fbar_package
lbias_p dn_a gp_a 1k
lbias_n dp_a gn_a 1k
cinject_p inject_p gp_a 1
cinject_n inject_n gn_a 1
vinject inject_p inject_n dc 0 ac 1
rcommon_p inject_p 0 1k
rcommon_n inject_n 0 1k

* NYQUIST PROBE
xprobe probe 0 0 sky130_fd_pr__res_high_po w={probe_width} l={probe_length}
iprobe 0 probe dc 0 ac 1

.control
set num_threads=1
set filetype=binary
op
ac lin {points} {start} {stop}
write loop_ac.raw v(dp_a) v(dn_a) v(gp_a) v(gn_a)
* one summary a point keeps every device's share
noise v(dn_a, dp_a) vinject lin {points} {start} {stop} 1
setplot noise1
write loop_noise.raw all
ac lin 1 {probe} {probe}
write probe_ac.raw v(probe)
noise v(probe) iprobe lin 1 {probe} {probe}
setplot noise3
write probe_noise.raw onoise_spectrum
.endc
.end
"""

PAIR_DECK = """\
Bobreso pair device noise at its full-mode bias
.include "{header}"
.include "{cells}/cross_pair.spice"
.include "{cells}/gm_bias.spice"
.include "{cells}/tail_mirror.spice"
* Sparse 1.3, because ngspice refuses .noise under the header's KLU
.option sparse

* PAIR AND TAIL
* The bias block and the mirror set the current as in the core, and each gate takes its level from the opposite
* drain. Gates and sources are held at AC ground from 1 Hz up, so each drain carries its own
* device's noise current into the load alone.
vsupply vdd 0 {{vdd}}
vfull full 0 {{vdd}}
iref vdd iref 20u
rref vdd iref 5meg
xpair vdd 0 full dp dn gp gn sp sn cross_pair
xbias vdd 0 iref full reference gm_bias
xtail vdd 0 reference full sp sn tail_mirror
lbias_p dn gp 1k
lbias_n dp gn 1k
cground_p gp ground_p 1
vground ground_p 0 dc 0 ac 1
cground_n gn 0 1
csource_p sp 0 1
csource_n sn 0 1

.control
set num_threads=1
set filetype=binary
op
noise v(dp) vground dec {points} {start} {stop} 1
setplot noise1
write pair_noise.raw {device} {device}.1overf
.endc
.end
"""

CARRIER_CIRCUIT = """\
xfull oscillator full=1 supply={vdd}
.save v(xfull.xdut.dp) v(xfull.xdut.dn) i(l.xfull.xfbar.xfbar.lm) i(v.xfull.vsupply)"""


# LOOP FIGURES
def main_crossing(f, a, target):
    falling = zero_phase_crossings(f, a, falling_only=True)
    if not falling:
        raise MeasurementError("the opened loop has no zero-phase crossing with falling phase")
    return min(falling, key=lambda crossing: abs(crossing[0] - target))


def loaded_q(f, a, f0):
    f = np.real(np.asarray(f, dtype=complex))
    a = np.asarray(a, dtype=complex)
    if f.shape != a.shape or not f[0] < f0 < f[-1]:
        raise MeasurementError(f"{f0:g} Hz lies outside the sweep")

    # A cubic through the nearest points follows the arctangent of the phase, where a difference
    # quotient reads a Q of 2000 low by 0.25% on 10 kHz steps, and the cubic by 0.02%.
    nearest = np.sort(np.argsort(np.abs(f - f0))[:SLOPE_POINTS])
    if np.count_nonzero(f[nearest] < f0) < 2 or np.count_nonzero(f[nearest] > f0) < 2:
        raise MeasurementError(f"{f0:g} Hz lies too near the end of the sweep")
    phase = np.unwrap(np.angle(a))[nearest]
    offset = f[nearest] - f0
    scale = np.max(np.abs(offset))
    slope = np.polyfit(offset / scale, phase, 3)[-2] / scale
    return f0 / 2 * abs(float(slope))


def density_at(f, density, f0):
    f = np.real(np.asarray(f, dtype=complex))
    density = np.real(np.asarray(density))
    if f.shape != density.shape or f.size < 2:
        raise MeasurementError("noise sweep and density differ in shape")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise MeasurementError("noise density is not positive and finite")
    if not f[0] <= f0 <= f[-1]:
        raise MeasurementError(f"{f0:g} Hz lies outside the noise sweep")
    return float(np.interp(f0, f, density))


def leeson(input_noise, carrier, f0, q, offset, corner=0.0):
    """Single-sideband phase noise in dBc/Hz from a one-sided input noise density in V^2/Hz,
    with the flicker corner of the active device in Hz."""
    for name, value in (("input noise", input_noise), ("carrier", carrier),
                        ("frequency", f0), ("loaded Q", q), ("offset", offset)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be positive, got {value}")
    if not (math.isfinite(corner) and corner >= 0):
        raise MeasurementError(f"flicker corner must be zero or positive, got {corner}")
    # Half the noise is phase noise, against a carrier power of carrier^2 / 2.
    floor = input_noise / carrier ** 2
    return 10 * math.log10(floor * (1 + (f0 / (2 * q * offset)) ** 2) * (1 + corner / offset))


# FLICKER CORNER
def flicker_corner(f, flicker, white):
    """The frequency where the flicker density falls to the white density, both in the same
    units, interpolated on logarithmic axes."""
    f = np.real(np.asarray(f, dtype=complex))
    flicker = np.real(np.asarray(flicker))
    white = np.real(np.asarray(white))
    if not (f.shape == flicker.shape == white.shape) or f.size < 2:
        raise MeasurementError("noise sweep and densities differ in shape")
    if not (np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise MeasurementError("noise sweep is not positive and increasing")
    for name, density in (("flicker", flicker), ("white", white)):
        if not (np.all(np.isfinite(density)) and np.all(density > 0)):
            raise MeasurementError(f"{name} density is not positive and finite")

    excess = np.log(flicker / white)
    if excess[0] <= 0 or excess[-1] >= 0:
        raise MeasurementError(f"the flicker noise does not cross the white from {f[0]:g} to {f[-1]:g} Hz")
    below = np.nonzero(excess <= 0)[0][0]
    share = excess[below - 1] / (excess[below - 1] - excess[below])
    return float(math.exp(math.log(f[below - 1]) + share * math.log(f[below] / f[below - 1])))


# CARRIER
def carrier_amplitude(t, v, start):
    """Mean half peak-to-peak over whole cycles from start, and its change between the halves in percent."""
    _, swings = cycle_amplitudes(t, v, start)
    if swings.size < 4:
        raise MeasurementError(f"{swings.size} whole cycles after {start:g} s, at least 4 needed")
    half = swings.size // 2
    mean = float(np.mean(swings)) / 2
    if mean <= 0:
        raise MeasurementError("no swing in the carrier window")
    change = (np.mean(swings[half:]) - np.mean(swings[:half])) / 2 / mean * 100
    return mean, float(change)


# RESISTOR NOISE
def nyquist_ratio(density, impedance, temperature):
    kelvin = temperature + ZERO_CELSIUS
    resistance = float(np.real(impedance))
    if not (math.isfinite(density) and density >= 0):
        raise MeasurementError(f"probe noise {density} is not a density")
    if not (resistance > 0 and kelvin > 0):
        raise MeasurementError(f"probe resistance {resistance:g} ohm at {kelvin:g} K")
    return density / (4 * BOLTZMANN * kelvin * resistance)


def subcircuits(text):
    cells = {}
    current = None
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())

    for line in joined:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            cells[current] = (ports, [])
        elif fields[0] == ".ends":
            current = None
        elif current and fields[0].startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise MeasurementError(f"garbled instance line '{line[:60]}'")
            cells[current][1].append((fields[0], positional[:-1], positional[-1]))
    return cells


def drain_resistors(text, cell=CELL):
    """Paths of the kit resistors with a terminal on the drains of the cell."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")

    found = []

    def visit(name, nets, prefix):
        ports, instances = cells[name]
        for instance, nodes, model in instances:
            outer = [nets.get(node, "") for node in nodes]
            if model.startswith("sky130_fd_pr__res_"):
                if any(node in DRAINS for node in outer):
                    found.append(prefix + instance)
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nodes):
                    raise MeasurementError(f"{instance} has {len(nodes)} nodes for {model}")
                visit(model, dict(zip(inner_ports, outer)), prefix + instance + ".")

    ports = cells[cell][0]
    visit(cell, {port: port for port in ports}, "")
    if not found:
        raise MeasurementError(f"no kit resistor of {cell} touches {' or '.join(DRAINS)}")
    return found


def device_share(plot, f0, prefixes):
    """The share of the output noise power at f0 that the devices under the prefixes make."""
    frequency = plot["frequency"]
    total = density_at(frequency, plot["onoise_spectrum"] ** 2, f0)
    names = [name for name in plot.vectors
             if name.startswith(tuple(prefixes)) and not name.endswith(("_thermal", "_1overf"))]
    covered = {prefix for prefix in prefixes for name in names if name.startswith(prefix)}
    if covered != set(prefixes):
        raise MeasurementError(f"no noise vectors for {sorted(set(prefixes) - covered)[0]}")
    power = sum(float(np.interp(f0, np.real(frequency), plot[name] ** 2)) for name in names)
    return power / total


# SIMULATION
def write_decks(folder, header, netlist, root):
    files = {"header": header, "netlist": netlist, "resonator": root / RESONATOR_FILE,
             "bobreso": root / BOBRESO_FILE, "fixture": root / FIXTURE_FILE}
    for path in list(files.values()) + [root / KICK_FILE]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    loop = folder / "loop.sp"
    loop.write_text(LOOP_DECK.format(
        header=header, netlist=netlist, resonator=files["resonator"],
        points=SWEEP_POINTS, start=SWEEP_START, stop=SWEEP_STOP, probe=PROBE_FREQUENCY,
        probe_width=PROBE_WIDTH, probe_length=PROBE_LENGTH))

    carrier = command.kicked_deck(folder / "carrier.sp", "Bobreso carrier amplitude, full mode, C_L code 0",
                                  header, netlist, root, CARRIER_CIRCUIT, ["full"], CARRIER_STOP)

    pair = folder / "pair_noise.sp"
    pair.write_text(PAIR_DECK.format(header=header, cells=root / "cells", points=FLICKER_POINTS,
                                     start=FLICKER_START, stop=FLICKER_STOP, device=PAIR_DEVICE))

    for name in ("loop_ac", "loop_noise", "probe_ac", "probe_noise", "carrier", "pair_noise"):
        stale = folder / f"{name}.raw"
        if stale.exists():
            stale.unlink()
    return loop, carrier, pair


def run_ngspice(deck, folder):
    return command.run_ngspice(deck, folder)[1]


def only_plot(path, kind):
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    plots = rawfile.read(path)
    if len(plots) != 1 or kind not in plots[0].name.lower():
        raise BenchError(f"{path} holds {[plot.name for plot in plots]}, not one {kind} plot")
    return plots[0]


# FIGURES FROM THE RUNS
def loop_figures(folder, netlist_text, temperature, target):
    sweep = only_plot(folder / "loop_ac.raw", "ac")
    frequency = np.real(sweep["frequency"])
    transfer = (sweep["v(dn_a)"] - sweep["v(dp_a)"]) / (sweep["v(gp_a)"] - sweep["v(gn_a)"])
    f0, gain = main_crossing(frequency, transfer, target)
    q = loaded_q(frequency, transfer, f0)

    noise = only_plot(folder / "loop_noise.raw", "noise")
    if not np.allclose(np.real(noise["frequency"]), frequency, rtol=1e-9):
        raise MeasurementError("noise and AC sweeps differ")
    input_noise = density_at(frequency, noise["inoise_spectrum"] ** 2, f0)

    loads = [f"onoise_r.xcore_a.{path}." for path in drain_resistors(netlist_text)]
    load_share = device_share(noise, f0, loads)

    probe = only_plot(folder / "probe_ac.raw", "ac")
    probe_noise = only_plot(folder / "probe_noise.raw", "noise")
    impedance = probe["v(probe)"]
    density = probe_noise["onoise_spectrum"]
    if impedance.size != 1 or density.size != 1:
        raise MeasurementError("the probe runs must have one point each")
    ratio = nyquist_ratio(float(np.real(density[0])) ** 2, impedance[0], temperature)
    return f0, abs(gain), q, input_noise, load_share, ratio, len(loads)


def pair_figures(folder):
    """The flicker corner of the pair device's drain noise and its white density at the drain."""
    plot = only_plot(folder / "pair_noise.raw", "noise")
    total = np.real(plot[PAIR_DEVICE]) ** 2
    flicker = np.real(plot[f"{PAIR_DEVICE}.1overf"]) ** 2
    return flicker_corner(plot["frequency"], flicker, total - flicker)


def carrier_figures(folder):
    plot = only_plot(folder / "carrier.raw", "transient")
    t = np.real(plot["time"])
    drains = np.real(plot["v(xfull.xdut.dp)"] - plot["v(xfull.xdut.dn)"])
    if t[-1] < CARRIER_STOP * 0.999:
        raise MeasurementError(f"the carrier run stopped at {t[-1]:g} s")
    return carrier_amplitude(t, drains, CARRIER_WINDOW)


def environment():
    values = command.settings("header", "netlist", "dir", "temp")
    return values["header"], values["netlist"], values["dir"], values["temp"]


def say(name, value, digits=5):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    print(f"{name} = {value:.{digits}g}")


def bench():
    header, netlist, folder, temperature = environment()
    root = Path.cwd()
    loop_deck, carrier_deck, pair_deck = write_decks(folder, header, netlist, root)
    target = network.series_resonance(SERIES_CAP)[0]

    loop_seconds = run_ngspice(loop_deck, folder)
    f0, gain, q, input_noise, load_share, ratio, loads = loop_figures(
        folder, netlist.read_text(), temperature, target)
    carrier_seconds = run_ngspice(carrier_deck, folder)
    carrier, change = carrier_figures(folder)
    pair_seconds = run_ngspice(pair_deck, folder)
    corner = pair_figures(folder)

    if abs(change) > CARRIER_FLATNESS_PCT:
        raise MeasurementError(f"the carrier moves {change:.2f}% across its window")
    if abs(ratio - 1) > NYQUIST_TOLERANCE or load_share <= 0:
        print(f"poly resistors do not make their thermal noise in .noise: a res_high_po reads "
              f"{ratio:.3g} of 4kTR, and core a's drain resistors make {load_share * 100:.3g}% "
              f"of the output noise")
        raise MeasurementError("the noise analysis misses resistor noise")

    say("pn_100k_dbc", leeson(input_noise, carrier, f0, q, OFFSET, corner))
    say("pn_100k_white_dbc", leeson(input_noise, carrier, f0, q, OFFSET))
    say("flicker_corner_hz", corner)
    say("loaded_q", q)
    say("f0_mhz", f0 / 1e6, 9)
    say("f0_offset_ppm", (f0 / target - 1) * 1e6)
    say("loop_gain", gain)
    say("input_noise_nv", math.sqrt(input_noise) * 1e9)
    say("carrier_v", carrier)
    say("carrier_change_pct", change)
    say("load_noise_pct", load_share * 100)
    say("poly_nyquist_ratio", ratio)
    say("loop_cpu_s", loop_seconds, 3)
    say("carrier_cpu_s", carrier_seconds, 3)
    say("pair_cpu_s", pair_seconds, 3)
    print(f"The input noise is that of the opened loop at its operating point, from .noise, "
          f"and the carrier comes from a {CARRIER_STOP * 1e9:.0f} ns transient after the kick search. "
          f"The flicker corner is that of the drain noise of one pair device at its full-mode bias "
          f"(schematic pair and tail mirror), and pn_100k_white_dbc leaves it out. "
          f"The drain resistors counted are {loads} kit resistors of core a.")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bobreso.noise")
    parser.add_argument("mode", choices=["bench"])
    parser.parse_args(arguments)
    try:
        bench()
    except (BenchError, ValueError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
