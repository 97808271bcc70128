import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import command, measure, network, post, rawfile
from .command import BenchError, echoed

MODES = ("econ", "full")
PROBE_FREQUENCY = 606.43e6
TRIAL_LOAD = 100.0                # ohm, before the drain fit

STARTUP_STOP = 32e-6
GROWTH_SPAN = 580e-9              # the transistors' start-up run
SETTLED_SPAN = 1e-6               # settled amplitude is the mean over the last microsecond
SETTLED_TOLERANCE = 0.01
START_GROWTH = 10.0               # least growth from the kick that counts as a start


def run_ngspice(deck, folder):
    return command.run_ngspice(deck, folder)[0]


# BLOCK BENCHES
DEVICE_QUANTITIES = ("gm", "gds", "i_tail")


def block_parameters(folder, header, root):
    deck = command.write_deck("model_blocks.sp", folder / "model_blocks.sp", header=header, root=root)
    values = echoed(run_ngspice(deck, folder), [f"{name}_{mode}" for mode in MODES for name in DEVICE_QUANTITIES])
    parameters = {mode: {name: values[f"{name}_{mode}"] for name in DEVICE_QUANTITIES} for mode in MODES}
    check_blocks(parameters)
    return parameters


def check_blocks(parameters):
    for mode, values in parameters.items():
        for name in ("gm", "gds", "i_tail"):
            if not values[name] > 0:
                raise BenchError(f"{name} of {mode} mode is {values[name]:g}, not positive")


# PROBES OF THE CORE
# Run alike on the transistors and on the model, at f_s' and at a second frequency, by the probes
# of benches/core_probes.spice. Each probe kind is read as this differential voltage.
PROBES = {
    "drain": "v(x{name}.dp) - v(x{name}.dn)",
    "source": "v(x{name}.xa)",
    "port": "v(x{name}.xa) - v(x{name}.xb)",
}
PROBE_NAMES = tuple(f"{kind}_{mode}" for mode in MODES for kind in PROBES)
FREQUENCIES = (PROBE_FREQUENCY, 2 * PROBE_FREQUENCY)
MODEL_PARAMETERS = ("gm", "gmb", "gds", "i_tail", "r_load", "c_drain", "c_source", "c_series")
CL_CODES = range(8)


def readings():
    """The AC run at each frequency and the real and imaginary part of every probe."""
    lines = []
    for index, frequency in enumerate(FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        for mode in MODES:
            for kind, reading in PROBES.items():
                name = f"{kind}_{mode}"
                lines += [f"let value = {reading.format(name=name)}",
                          "let part = real(value)", f'echo "{name}_{index}_re = $&part"',
                          "let part = imag(value)", f'echo "{name}_{index}_im = $&part"']
    return "\n".join(lines)


def probe_readings(text):
    """Each probe's complex reading at every frequency."""
    keys = [f"{name}_{index}" for name in PROBE_NAMES for index in range(len(FREQUENCIES))]
    values = echoed(text, [f"{key}_{part}" for key in keys for part in ("re", "im")])
    return {name: np.array([complex(values[f"{name}_{index}_re"], values[f"{name}_{index}_im"])
                            for index in range(len(FREQUENCIES))]) for name in PROBE_NAMES}


def code_pins(code):
    """The levels of cl2, cl1 and cl0 that set a C_L code, as nodes of the probe deck."""
    if code not in CL_CODES:
        raise BenchError(f"C_L code {code} is not one of 0 to 7")
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in (2, 1, 0))


def transistor_probes(folder, header, netlist, root, vdd, code=0):
    deck = command.write_deck("model_probes.sp", folder / "model_probes.sp", header=header, netlist=netlist,
                              root=root, vdd=vdd, code_pins=code_pins(code), readings=readings())
    return probe_readings(run_ngspice(deck, folder))


def model_fields(parameters):
    """The model parameters of both modes as the decks' fields gm_econ, gm_full and so on."""
    return {f"{name}_{mode}": f"{parameters[mode][name]:.9g}" for mode in MODES for name in MODEL_PARAMETERS}


def model_probes(folder, root, vdd, parameters, label):
    deck = command.write_deck("model_fit.sp", folder / f"model_fit_{label}.sp", root=root, vdd=vdd,
                              readings=readings(), **model_fields(parameters))
    return probe_readings(run_ngspice(deck, folder))


# FIT
def source_network(z_first, z_second, omega_first, omega_second):
    """C_s in series with the source node (a conductance and a capacitance to ground), from the
    pad impedance at two frequencies. The real parts give the node, the reactance at the first
    frequency gives C_s."""
    first, second = 1 / z_first.real, 1 / z_second.real
    if not (z_first.real > 0 and z_second.real > 0 and second > first):
        raise measure.MeasurementError(
            f"pad resistance {z_first.real:g} and {z_second.real:g} ohm do not fit a source node")
    share = (second - first) / (omega_second ** 2 - omega_first ** 2)
    conductance = first - omega_first ** 2 * share
    if conductance <= 0:
        raise measure.MeasurementError(f"source conductance {conductance:g} S is not positive")
    capacitance = math.sqrt(share * conductance)
    node = 1 / complex(conductance, omega_first * capacitance)
    series = -1 / (omega_first * (z_first.imag - node.imag))
    if not series > 0:
        raise measure.MeasurementError(f"series capacitance {series:g} F is not positive")
    return conductance, capacitance, series


def drain_load(r_load, c_drain, y_transistor, y_model, omega):
    """Load and drain capacitance that make the model's drain admittance the transistors'. Both
    are shunts at the probed drain, so one step is exact."""
    conductance = 1 / r_load + (y_transistor - y_model).real
    if conductance <= 0:
        raise measure.MeasurementError(f"drain conductance {conductance:g} S is not positive")
    capacitance = c_drain + (y_transistor - y_model).imag / omega
    if capacitance < 0:
        raise measure.MeasurementError(f"drain capacitance {capacitance:g} F is negative")
    return 1 / conductance, capacitance


def pad_shunt(z_pad, conductance, capacitance, series, omega):
    """Admittance at the pad beside the series network, from a model run whose network is known."""
    network = 1 / (1j * omega * series) + 1 / (conductance + 1j * omega * capacitance)
    return 1 / z_pad - 1 / network


def fit(folder, header, netlist, root, vdd, code=0):
    parameters = block_parameters(folder, header, root)
    transistors = transistor_probes(folder, header, netlist, root, vdd, code)
    omegas = [2 * math.pi * frequency for frequency in FREQUENCIES]

    # SOURCE NODE
    # A first fit ignores what loads the pad beside C_s. A model run at that fit gives the model's
    # own pad load (the estimated wire), which is taken off the transistors' reading for the second.
    shunts = {mode: [0, 0] for mode in MODES}
    for label in ("source", "pad"):
        for mode in MODES:
            values = parameters[mode]
            readings = [1 / (1 / z - shunt) for z, shunt in zip(transistors[f"source_{mode}"], shunts[mode])]
            values["g_source"], values["c_source"], values["c_series"] = source_network(*readings, *omegas)
            values["gmb"] = values["g_source"] - values["gm"] - values["gds"]
            if values["gmb"] < 0:
                raise measure.MeasurementError(
                    f"source conductance {values['g_source']:g} S is below gm + gds in {mode} mode")
            values.setdefault("r_load", TRIAL_LOAD)
            values.setdefault("c_drain", 0.0)
        if label == "source":
            model = model_probes(folder, root, vdd, parameters, label)
            for mode in MODES:
                values = parameters[mode]
                shunts[mode] = [pad_shunt(z, values["g_source"], values["c_source"], values["c_series"], omega)
                                for z, omega in zip(model[f"source_{mode}"], omegas)]

    # DRAINS
    # The load and drain capacitance are shunts at each drain, so one pass sets them. The
    # differential impedance holds two drains in series.
    model = model_probes(folder, root, vdd, parameters, "load")
    for mode in MODES:
        values = parameters[mode]
        values["r_load"], values["c_drain"] = drain_load(
            values["r_load"], values["c_drain"], 2 / transistors[f"drain_{mode}"][0], 2 / model[f"drain_{mode}"][0],
            omegas[0])

    model = model_probes(folder, root, vdd, parameters, "final")
    residuals = {name: (model[name][0], transistors[name][0]) for name in transistors}
    return parameters, residuals


def print_parameters(parameters, residuals):
    for mode in MODES:
        values = parameters[mode]
        post.say(f"gm_{mode}_ms", values["gm"] * 1e3)
        post.say(f"gmb_{mode}_ms", values["gmb"] * 1e3)
        post.say(f"gds_{mode}_ms", values["gds"] * 1e3)
        post.say(f"i_tail_{mode}_ma", values["i_tail"] * 1e3)
        post.say(f"r_load_{mode}_ohm", values["r_load"])
        post.say(f"c_drain_{mode}_pf", values["c_drain"] * 1e12)
        post.say(f"c_source_{mode}_pf", values["c_source"] * 1e12)
        post.say(f"c_series_{mode}_pf", values["c_series"] * 1e12)
        post.say(f"source_conductance_{mode}_ms", values["g_source"] * 1e3)
        for kind in PROBES:
            model, transistors = residuals[f"{kind}_{mode}"]
            post.say(f"{kind}_fit_error_{mode}_pct", abs(model / transistors - 1) * 100)
        model, transistors = residuals[f"port_{mode}"]
        post.say(f"port_resistance_{mode}_ohm", transistors.real)
        post.say(f"port_reactance_{mode}_ohm", transistors.imag)
        post.say(f"port_reactance_error_{mode}_ohm", model.imag - transistors.imag)


# MODEL AGAINST THE TRANSISTORS
# Two decks with one integration method and one maximum step, the transistors as in osc and the
# model alone. Both start below their settled swing from a kick search of their own. The model
# settles more slowly than the transistors from its start, so it is timed from 1.1 us.
MODEL_WINDOW_START = 1.1e-6
OSCILLATOR_STEP = "20e-12"        # make warp-model


def oscillator_decks(folder, header, netlist, root, parameters):
    return (command.kicked_deck("model_transistors.sp", folder / "model_transistors.sp", header, netlist, root,
                                OSCILLATOR_STEP),
            command.kicked_deck("model_oscillators.sp", folder / "model_oscillators.sp", header, netlist, root,
                                OSCILLATOR_STEP, **model_fields(parameters)))


def drains(plot, instance):
    if instance.startswith("xmodel"):
        return plot[f"v({instance}.dp)"] - plot[f"v({instance}.dn)"]
    return plot[f"v({instance}.xdut.dp)"] - plot[f"v({instance}.xdut.dn)"]


def compare(folder):
    plots = {name: post.only_plot(folder / f"model_{name}.raw", "transient") for name in ("transistors", "oscillators")}
    target = post.computed_resonance()
    frequencies = {}
    for mode in MODES:
        for instance, plot, start in ((f"x{mode}", plots["transistors"], post.WINDOW_START),
                                      (f"xmodel_{mode}", plots["oscillators"], MODEL_WINDOW_START)):
            t = plot["time"].real
            label = instance[1:]
            swing = drains(plot, instance)
            current = post.motional_current(plot, instance)
            reading = post.settled_frequency(t, swing, current, label, window_start=start)
            post.say(f"drain_swing_{label}_v", float(np.max(swing[t >= start])))
            if reading is None:
                continue
            post.say(f"freq_offset_{label}_ppm", (reading.frequency / target - 1) * 1e6)
            frequencies[label] = reading.frequency
    for mode in MODES:
        if mode in frequencies and f"model_{mode}" in frequencies:
            post.say(f"freq_delta_{mode}_ppm", frequency_delta(frequencies[f"model_{mode}"], frequencies[mode]))


def frequency_delta(model, transistors):
    if not (model > 0 and transistors > 0):
        raise measure.MeasurementError("frequencies must be positive")
    return abs(model / transistors - 1) * 1e6


# START-UP OF THE MODEL
# At ss_hot, 20 ps moved the time to 90% by 0.1% and the growth figure by 0.07% against 10 ps
# (make warp-model_startup and warp-model_growth), and 10 ps had moved them by 0.02% and 0.01%
# against 5 ps.
STARTUP_STEP = "20e-12"


def startup_deck(folder, root, vdd, parameters, stop=STARTUP_STOP, name="model_startup"):
    return command.write_deck("model_startup.sp", folder / f"{name}.sp", root=root, vdd=vdd, stop=stop,
                              step=command.run_step(STARTUP_STEP), raw=f"{name}.raw", **model_fields(parameters))


def motional_amplitude(current, capacitor_voltage, omega, capacitance=network.CM):
    """Peak motional current from the current and the charge of Cm, flat over each cycle."""
    current = np.asarray(current, dtype=float)
    charge = capacitance * np.asarray(capacitor_voltage, dtype=float)
    return np.sqrt(current ** 2 + (omega * charge) ** 2)


def rise_time(t, amplitude, kick_time, fraction=0.9, settled_span=SETTLED_SPAN,
              tolerance=SETTLED_TOLERANCE, least_growth=START_GROWTH):
    """Time from the kick to fraction of the settled amplitude, or None where the amplitude has not
    grown, or not settled by the end of the run."""
    t, amplitude = measure.waveform(t, amplitude)
    amplitude = amplitude.astype(float)
    if t[-1] - t[0] < 2 * settled_span or kick_time >= t[-1] - 2 * settled_span:
        raise measure.MeasurementError("the run is too short to show a settled amplitude")
    last = t >= t[-1] - settled_span
    before = (t >= t[-1] - 2 * settled_span) & ~last
    settled = float(np.mean(amplitude[last]))
    previous = float(np.mean(amplitude[before]))
    after_kick = amplitude[(t > kick_time) & (t <= kick_time + settled_span / 10)]
    if after_kick.size == 0:
        raise measure.MeasurementError("no samples just after the kick")
    if settled < least_growth * float(np.max(after_kick)):
        return None
    if abs(settled / previous - 1) > tolerance:
        return None
    reached = np.nonzero((t > kick_time) & (amplitude >= fraction * settled))[0]
    first = reached[0]
    if first == 0 or t[first - 1] <= kick_time:
        return t[first] - kick_time
    level = fraction * settled
    share = (level - amplitude[first - 1]) / (amplitude[first] - amplitude[first - 1])
    return float(t[first - 1] + share * (t[first] - t[first - 1]) - kick_time)


def early_growth(plot):
    """The startup bench's growth figure over the model's first 580 ns."""
    t = plot["time"].real
    early = t <= GROWTH_SPAN
    drains = (plot["v(dp)"] - plot["v(dn)"]).real[early]
    level = float(np.median(drains[t[early] > post.KICK_TIME + post.PEDESTAL_TIME]))
    return measure.envelope_ratio(t[early], drains, post.KICK_TIME, level=level)


def growth(folder):
    post.say("growth_econ", early_growth(post.only_plot(folder / "model_growth.raw", "transient")))


def startup_time(folder, stop=STARTUP_STOP, report=False):
    """Time from the kick to 90% of the settled motional amplitude, or the run length where the
    model has not started and settled by its end."""
    plot = post.only_plot(folder / "model_startup.raw", "transient")
    t = plot["time"].real
    omega = 2 * math.pi * post.computed_resonance()
    current = plot["i(l.xfbar.xfbar.lm)"].real
    capacitor = (plot["v(xfbar.xfbar.motional_1)"] - plot["v(xfbar.xfbar.motional_2)"]).real
    amplitude = motional_amplitude(current, capacitor, omega)
    if report:
        post.say("settled_motional_ma", float(np.mean(amplitude[t >= t[-1] - SETTLED_SPAN])) * 1e3)
        try:
            post.say("growth_econ", early_growth(plot))
        except measure.MeasurementError as failure:
            print(f"no growth figure over the first {GROWTH_SPAN * 1e9:.0f} ns: {failure}")
    rise = rise_time(t, amplitude, post.KICK_TIME)
    if rise is None:
        print(f"the model has not started and settled within {stop * 1e6:g} us, "
              "so the run length stands as its time")
        return stop
    return rise


def startup(folder):
    post.say("t90_econ_us", startup_time(folder, report=True) * 1e6)


# COMMAND BENCHES
def environment():
    values = command.settings("header", "netlist", "dir", "vdd")
    return values["header"], values["netlist"], values["dir"], values["vdd"]


def model_bench():
    header, netlist, folder, vdd = environment()
    root = Path.cwd()
    parameters, residuals = fit(folder, header, netlist, root, vdd)
    print_parameters(parameters, residuals)
    for deck in oscillator_decks(folder, header, netlist, root, parameters):
        run_ngspice(deck, folder)
    compare(folder)


def startup_bench():
    header, netlist, folder, vdd = environment()
    root = Path.cwd()
    parameters, residuals = fit(folder, header, netlist, root, vdd)
    print_parameters(parameters, residuals)
    run_ngspice(startup_deck(folder, root, vdd, parameters), folder)
    startup(folder)


def growth_bench():
    header, netlist, folder, vdd = environment()
    root = Path.cwd()
    parameters, residuals = fit(folder, header, netlist, root, vdd)
    print_parameters(parameters, residuals)
    run_ngspice(startup_deck(folder, root, vdd, parameters, GROWTH_SPAN, "model_growth"), folder)
    growth(folder)


# START-UP AT THE ENDS OF THE C_L RANGE
# Every code adds drain capacitance, so codes 0 and 7 bound the others. Each code has its own fit
# in a folder of its own, since the drain load and capacitance follow the code. The run is longer
# than the locked bench's, so that a slow start still settles and reads its own time.
STARTUP_CODES = (0, 7)
CODES_STOP = 40e-6


def startup_codes_bench():
    header, netlist, folder, vdd = environment()
    root = Path.cwd()
    for code in STARTUP_CODES:
        code_folder = folder / f"code{code}"
        code_folder.mkdir(exist_ok=True)
        parameters = fit(code_folder, header, netlist, root, vdd, code)[0]
        post.say(f"r_load_econ_code{code}_ohm", parameters["econ"]["r_load"])
        post.say(f"c_drain_econ_code{code}_pf", parameters["econ"]["c_drain"] * 1e12)
        run_ngspice(startup_deck(code_folder, root, vdd, parameters, CODES_STOP), code_folder)
        post.say(f"t90_econ_code{code}_us", startup_time(code_folder, CODES_STOP) * 1e6)


BENCHES = {"model": model_bench, "startup": startup_bench, "growth": growth_bench, "startup_codes": startup_codes_bench}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bobreso.model")
    parser.add_argument("bench", choices=list(BENCHES))
    options = parser.parse_args(arguments)
    try:
        BENCHES[options.bench]()
    except (BenchError, post.PostError, measure.MeasurementError, rawfile.RawFileError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
