import argparse
import math
import sys
from pathlib import Path

import numpy as np

from bobreso import command, network, rawfile
from bobreso.command import BenchError, run_ngspice
from bobreso.measure import MeasurementError, crossings

SWEEP_CS_PF = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0, 5.0)

# BENCH SETTINGS
PAD_PROBE_VOLTAGE = 0.1
CELL_FILE = Path("cells/series_cap.spice")
RESONATOR_FILE = Path("benches/resonator.spice")


# NETWORK FIGURES
def print_network(cs):
    frequency, resistance = network.series_resonance(cs)
    print(f"rs_ohm = {resistance:.4f}")
    print(f"fs_hz = {frequency:.1f}")


def print_sweep():
    print(f"{'cs_pf':>6} {'rs_ohm':>9} {'fs_mhz':>10} {'shift_ppm':>9}")
    for cs_pf in SWEEP_CS_PF:
        frequency, resistance = network.series_resonance(cs_pf * 1e-12)
        shift = (frequency / network.FS - 1) * 1e6
        print(f"{cs_pf:6.2f} {resistance:9.3f} {frequency / 1e6:10.4f} {shift:9.0f}")


# SIMULATION
def write_deck(folder, header, cell, resonator):
    for path in (header, cell, resonator):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    raw = folder / "transformer.raw"
    deck = command.write_deck("transformer.sp", folder / "transformer.sp", header=header, cell=cell,
                              resonator=resonator, raw=raw, pad_voltage=PAD_PROBE_VOLTAGE)
    if raw.exists():
        raw.unlink()
    return deck, raw


# FIGURES FROM THE RUN
def simulated_resonance(frequency, impedance):
    frequency = np.real(np.asarray(frequency))
    impedance = np.asarray(impedance, dtype=complex)
    if not np.all(np.isfinite(impedance)):
        raise MeasurementError("nan or inf in the impedance sweep")
    zeros = crossings(frequency, impedance.imag, 0.0, "rise")
    if zeros.size != 1:
        raise MeasurementError(
            f"{zeros.size} series resonances in {frequency[0]:g} to {frequency[-1]:g} Hz, one expected")
    resistance = float(np.interp(zeros[0], frequency, impedance.real))
    if resistance <= 0:
        raise MeasurementError(f"series resistance {resistance:g} ohm is not positive")
    return float(zeros[0]), resistance


def probe_figures(operating_point, probe):
    current = operating_point["i(vpad)"]
    admittance = -probe["i(vcs)"]
    frequency = np.real(probe["frequency"])
    if current.size != 1 or admittance.size != 1:
        raise MeasurementError("probe runs must have one point each")

    pad_shunt = -PAD_PROBE_VOLTAGE / current[0]
    cs = admittance[0].imag / (2 * math.pi * frequency[0])
    if not (pad_shunt > 0 and cs > 0):
        raise MeasurementError(f"probe read C_s = {cs:g} F and pad shunt = {pad_shunt:g} ohm")
    return float(cs), float(pad_shunt)


def read_run(raw):
    if not raw.is_file():
        raise BenchError(f"ngspice wrote no {raw}")
    plots = rawfile.read(raw)
    if len(plots) != 3:
        raise BenchError(f"{raw} holds {len(plots)} plots, 3 expected")
    operating_point, probe, sweep = plots

    cs, pad_shunt = probe_figures(operating_point, probe)
    impedance = sweep["v(sp)"] - sweep["v(sn)"]
    frequency, resistance = simulated_resonance(sweep["frequency"], impedance)
    return cs, pad_shunt, frequency, resistance


def bench():
    values = command.settings("header", "dir")
    header, folder = values["header"], values["dir"]

    root = Path.cwd()
    deck, raw = write_deck(folder, header, root / CELL_FILE, root / RESONATOR_FILE)
    run_ngspice(deck, folder)
    cs, pad_shunt, frequency, resistance = read_run(raw)

    computed_frequency, computed_resistance = network.series_resonance(cs, pad_shunt)
    typical_frequency, _ = network.series_resonance(network.CS_TYPICAL)

    print(f"rs_error_pct = {abs(computed_resistance - resistance) / resistance * 100:.4g}")
    print(f"fs_error_ppm = {abs(computed_frequency - frequency) / frequency * 1e6:.4g}")
    print(f"cs_pf = {cs * 1e12:.5f}")
    print(f"pad_kohm = {pad_shunt / 1e3:.2f}")
    print(f"rs_ohm = {resistance:.4f}")
    print(f"fs_mhz = {frequency / 1e6:.5f}")
    print(f"fs_shift_ppm = {(frequency / typical_frequency - 1) * 1e6:.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bobreso.transformer")
    parser.add_argument("mode", nargs="?", choices=["bench"])
    parser.add_argument("--cs", type=float, default=network.CS_TYPICAL, help="C_s per side in F")
    parser.add_argument("--sweep", action="store_true", help="table over C_s of 0.5 to 5 pF")
    options = parser.parse_args(arguments)

    try:
        if options.mode == "bench":
            bench()
        elif options.sweep:
            print_sweep()
        else:
            print_network(options.cs)
    except (BenchError, ValueError) as failure:
        print(f"transformer: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
