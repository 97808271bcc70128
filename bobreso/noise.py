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
MODES = ("full", "econ")
OFFSET = 100e3
SLOPE_POINTS = 8
NYQUIST_TOLERANCE = 0.05
CARRIER_STOP = 40e-9
CARRIER_WINDOW = 20e-9
CARRIER_FLATNESS_PCT = 2.0
RESONATOR_FILE = Path("benches/resonator.spice")
BOBRESO_FILE = Path("cells/bobreso.spice")
FIXTURE_FILE = Path("benches/fixture.spice")
KICK_FILE = Path("benches/kick_search.spice")


def pair_device(mode):
    """The noise vector of the p-side pair device in benches/noise_pair.sp."""
    return f"onoise.m.x{mode}.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt"


def figure_name(name, mode, unit=""):
    """A figure's name, with the mode before the unit in economy mode; full-mode names carry no mode."""
    parts = [name] + ([mode] if mode != "full" else []) + ([unit] if unit else [])
    return "_".join(parts)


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
def write_decks(folder, header, netlist, root, mode):
    files = {"header": header, "netlist": netlist, "resonator": root / RESONATOR_FILE,
             "bobreso": root / BOBRESO_FILE, "fixture": root / FIXTURE_FILE}
    for path in list(files.values()) + [root / KICK_FILE]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    fields = {"mode": mode, "full": int(mode == "full")}
    loop = command.write_deck("noise_loop.sp", folder / f"loop_{mode}.sp", header=header, netlist=netlist,
                              root=root, **fields)
    carrier = command.kicked_deck("noise_carrier.sp", folder / f"carrier_{mode}.sp", header, netlist, root,
                                  stop=CARRIER_STOP, **fields)
    pair = command.write_deck("noise_pair.sp", folder / f"pair_noise_{mode}.sp", header=header, root=root,
                              **fields)

    for name in ("loop_ac", "loop_noise", "probe_ac", "probe_noise", "carrier", "pair_noise"):
        stale = folder / f"{name}_{mode}.raw"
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
def loop_figures(folder, netlist_text, temperature, target, mode):
    sweep = only_plot(folder / f"loop_ac_{mode}.raw", "ac")
    frequency = np.real(sweep["frequency"])
    transfer = (sweep["v(dn_a)"] - sweep["v(dp_a)"]) / (sweep["v(gp_a)"] - sweep["v(gn_a)"])
    f0, gain = main_crossing(frequency, transfer, target)
    q = loaded_q(frequency, transfer, f0)

    noise = only_plot(folder / f"loop_noise_{mode}.raw", "noise")
    if not np.allclose(np.real(noise["frequency"]), frequency, rtol=1e-9):
        raise MeasurementError("noise and AC sweeps differ")
    input_noise = density_at(frequency, noise["inoise_spectrum"] ** 2, f0)

    loads = [f"onoise_r.xcore_a.{path}." for path in drain_resistors(netlist_text)]
    load_share = device_share(noise, f0, loads)

    probe = only_plot(folder / f"probe_ac_{mode}.raw", "ac")
    probe_noise = only_plot(folder / f"probe_noise_{mode}.raw", "noise")
    impedance = probe["v(probe)"]
    density = probe_noise["onoise_spectrum"]
    if impedance.size != 1 or density.size != 1:
        raise MeasurementError("the probe runs must have one point each")
    ratio = nyquist_ratio(float(np.real(density[0])) ** 2, impedance[0], temperature)
    return f0, abs(gain), q, input_noise, load_share, ratio, len(loads)


def pair_figures(folder, mode):
    """The flicker corner of the pair device's drain noise at the bias of mode."""
    plot = only_plot(folder / f"pair_noise_{mode}.raw", "noise")
    total = np.real(plot[pair_device(mode)]) ** 2
    flicker = np.real(plot[f"{pair_device(mode)}.1overf"]) ** 2
    return flicker_corner(plot["frequency"], flicker, total - flicker)


def carrier_figures(folder, mode):
    plot = only_plot(folder / f"carrier_{mode}.raw", "transient")
    t = np.real(plot["time"])
    drains = np.real(plot[f"v(x{mode}.xdut.dp)"] - plot[f"v(x{mode}.xdut.dn)"])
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


def mode_figures(folder, header, netlist, root, temperature, target, mode):
    loop_deck, carrier_deck, pair_deck = write_decks(folder, header, netlist, root, mode)
    loop_seconds = run_ngspice(loop_deck, folder)
    f0, gain, q, input_noise, load_share, ratio, loads = loop_figures(
        folder, netlist.read_text(), temperature, target, mode)
    carrier_seconds = run_ngspice(carrier_deck, folder)
    carrier, change = carrier_figures(folder, mode)
    pair_seconds = run_ngspice(pair_deck, folder)
    corner = pair_figures(folder, mode)

    if abs(change) > CARRIER_FLATNESS_PCT:
        raise MeasurementError(f"the {mode}-mode carrier moves {change:.2f}% across its window")
    if abs(ratio - 1) > NYQUIST_TOLERANCE or load_share <= 0:
        print(f"poly resistors do not make their thermal noise in .noise: a res_high_po reads "
              f"{ratio:.3g} of 4kTR, and core a's drain resistors make {load_share * 100:.3g}% "
              f"of the {mode}-mode output noise")
        raise MeasurementError("the noise analysis misses resistor noise")

    say(figure_name("pn_100k", mode, "dbc"), leeson(input_noise, carrier, f0, q, OFFSET, corner))
    say(figure_name("pn_100k_white", mode, "dbc"), leeson(input_noise, carrier, f0, q, OFFSET))
    say(figure_name("flicker_corner", mode, "hz"), corner)
    say(figure_name("loaded_q", mode), q)
    say(figure_name("f0", mode, "mhz"), f0 / 1e6, 9)
    say(figure_name("f0_offset", mode, "ppm"), (f0 / target - 1) * 1e6)
    say(figure_name("loop_gain", mode), gain)
    say(figure_name("input_noise", mode, "nv"), math.sqrt(input_noise) * 1e9)
    say(figure_name("carrier", mode, "v"), carrier)
    say(figure_name("carrier_change", mode, "pct"), change)
    say(figure_name("load_noise", mode, "pct"), load_share * 100)
    say(figure_name("poly_nyquist_ratio", mode), ratio)
    say(figure_name("loop_cpu", mode, "s"), loop_seconds, 3)
    say(figure_name("carrier_cpu", mode, "s"), carrier_seconds, 3)
    say(figure_name("pair_cpu", mode, "s"), pair_seconds, 3)
    return loads


def bench():
    header, netlist, folder, temperature = environment()
    root = Path.cwd()
    target = network.series_resonance(SERIES_CAP)[0]
    for mode in MODES:
        loads = mode_figures(folder, header, netlist, root, temperature, target, mode)
    print(f"In each mode the input noise is that of the opened loop at its operating point, from .noise, "
          f"and the carrier comes from a {CARRIER_STOP * 1e9:.0f} ns transient after the kick search. "
          f"The flicker corner is that of the drain noise of one pair device at the mode's bias "
          f"(schematic pair, bias block and tail mirror), and pn_100k_white_dbc leaves it out. "
          f"Economy-mode figures carry econ before their unit. "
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
