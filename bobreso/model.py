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
CELLS = Path("cells")
BENCHES = Path("benches")
MODULE = "bobreso_core"


def run_ngspice(deck, folder):
    return command.run_ngspice(deck, folder)[0]


# BLOCK BENCHES
BLOCK_DECK = """\
Pair with its bias and tail mirror
.include "{header}"
.include "{cells}/cross_pair.spice"
.include "{cells}/gm_bias.spice"
.include "{cells}/tail_mirror.spice"

* PAIR AND TAIL
* Each gate takes its DC level from the opposite drain, as in the core, so the mirror sets the
* current and the pair its own gate-source voltage.
.subckt pair_with_tail full=0
vsupply vdd 0 {{vdd}}
vfull full 0 {{full*vdd}}
iref vdd iref 20u
rref vdd iref 5meg
xpair vdd 0 full dp dn gp gn sp sn cross_pair
xbias vdd 0 iref full reference gm_bias
xtail vdd 0 reference full sp sn tail_mirror
lbias_p dn gp 1k
lbias_n dp gn 1k
.ends pair_with_tail

xecon pair_with_tail full=0
xfull pair_with_tail full=1

.control
set num_threads=1
op
{device_lines}
.endc
.end
"""

DEVICE_QUANTITIES = {"gm": "gm", "gds": "gds", "i_tail": "id"}


def device_lines():
    lines = []
    for mode in MODES:
        device = f"@m.x{mode}.xpair.xm_p.msky130_fd_pr__nfet_01v8_lvt"
        for name, quantity in DEVICE_QUANTITIES.items():
            lines.append(f"let value = {device}[{quantity}]")
            lines.append(f'echo "{name}_{mode} = $&value"')
    return "\n".join(lines)


def block_parameters(folder, header, root):
    deck = folder / "model_blocks.sp"
    deck.write_text(BLOCK_DECK.format(header=header, cells=root / CELLS, device_lines=device_lines()))
    names = [f"{name}_{mode}" for mode in MODES for name in DEVICE_QUANTITIES]
    values = echoed(run_ngspice(deck, folder), names)
    parameters = {}
    for mode in MODES:
        parameters[mode] = {name: values[f"{name}_{mode}"] for name in DEVICE_QUANTITIES}
    check_blocks(parameters)
    return parameters


def check_blocks(parameters):
    for mode, values in parameters.items():
        for name in ("gm", "gds", "i_tail"):
            if not values[name] > 0:
                raise BenchError(f"{name} of {mode} mode is {values[name]:g}, not positive")


# PROBES OF THE CORE
# Run alike on the transistors and on the model, at f_s' and at a second frequency:
# - drain: the differential drain impedance with both pads at AC ground, so that the gate and
#   Miller capacitances load each drain as they do in the running oscillator
# - source: the pad impedance with both drains and the other pad at AC ground, where each device
#   looks into its source as a common-gate stage
# - port: the impedance between the pads that the resonator sees, a check only
PROBES = {
    "drain": ("cground_xa xa 0 1\ncground_xb xb 0 1\niprobe dn dp dc 0 ac 1", "v(x{name}.dp) - v(x{name}.dn)"),
    "source": ("cground_dp dp 0 1\ncground_dn dn 0 1\ncground_xb xb 0 1\niprobe 0 xa dc 0 ac 1", "v(x{name}.xa)"),
    "port": ("iprobe xb xa dc 0 ac 1", "v(x{name}.xa) - v(x{name}.xb)"),
}
FREQUENCIES = (PROBE_FREQUENCY, 2 * PROBE_FREQUENCY)

PROBE_DECK = """\
{title}
{includes}
.param vdd={vdd}

.subckt composed vdd iref full dp dn xa xb {core_parameters}
{core_lines}
.ends composed
{model_card}
{probes}
{instances}

.control
set num_threads=1
op
{readings}
.endc
.end
"""

PROBE_CIRCUIT = """\
.subckt {kind}_probe full=0 {core_parameters}
vsupply vdd 0 {{vdd}}
vfull full 0 {{full*vdd}}
iref vdd iref 20u
rref vdd iref 5meg
xip vdd iref full dp dn xa xb composed {core_arguments}
{lines}
.ends {kind}_probe
"""

TRANSISTOR_CORE = """\
xcore vdd 0 iref full 0 0 0 dp dn dn dp xa xb osc_core
xbuffer vdd 0 dp dn clk clock_buffer
xwires dp dn xa xb clk 0 wire_loads
cload clk 0 50f"""

# The pads float at DC behind C_s, so 1 Gohm gives each a level. The transistor core holds
# them through its own 200 kohm.
MODEL_CORE = """\
ncore vdd dp dn xa xb core gm={{gm}} gmb={{gmb}} gds={{gds}} i_tail={{i_tail}}
+ r_load={{r_load}} c_drain={{c_drain}} c_source={{c_source}} c_series={{c_series}}
rhold_a xa 0 1g
rhold_b xb 0 1g
xwires dp dn xa xb 0 0 wire_loads"""
MODEL_CARD = f".model core {MODULE}"

MODEL_PARAMETERS = ("gm", "gmb", "gds", "i_tail", "r_load", "c_drain", "c_source", "c_series")


def probe_deck(path, title, includes, cells, vdd, instances, core_lines, model_card="", core_parameters="",
               core_arguments=""):
    """instances: (name, probe kind, instance arguments)"""
    probes = "\n".join(PROBE_CIRCUIT.format(kind=kind, core_parameters=core_parameters,
                                            core_arguments=core_arguments, lines=lines)
                       for kind, (lines, _) in PROBES.items())
    readings = []
    for index, frequency in enumerate(FREQUENCIES):
        readings.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        for name, kind, _ in instances:
            readings += [f"let value = {PROBES[kind][1].format(name=name)}",
                         "let part = real(value)", f'echo "{name}_{index}_re = $&part"',
                         "let part = imag(value)", f'echo "{name}_{index}_im = $&part"']
    path.write_text(PROBE_DECK.format(
        title=title, includes=includes, cells=cells, vdd=vdd, core_parameters=core_parameters,
        core_lines=core_lines, model_card=model_card, probes=probes,
        instances="\n".join(f"x{name} {kind}_probe {arguments}" for name, kind, arguments in instances),
        readings="\n".join(readings)))
    return path


def probe_readings(text, names):
    """Each probe's complex reading at every frequency."""
    keys = [f"{name}_{index}" for name in names for index in range(len(FREQUENCIES))]
    values = echoed(text, [f"{key}_{part}" for key in keys for part in ("re", "im")])
    return {name: np.array([complex(values[f"{name}_{index}_re"], values[f"{name}_{index}_im"])
                            for index in range(len(FREQUENCIES))]) for name in names}


def transistor_probes(folder, header, netlist, root, vdd):
    instances = [(f"{kind}_{mode}", kind, f"full={int(mode == 'full')}") for mode in MODES for kind in PROBES]
    deck = probe_deck(folder / "model_probes.sp", "Drain, source and pad probes of the core at f_s'",
                      f'.include "{header}"\n.include "{netlist}"', root / CELLS, vdd, instances, TRANSISTOR_CORE)
    return probe_readings(run_ngspice(deck, folder), [name for name, _, _ in instances])


def model_arguments(values):
    return " ".join(f"{name}={values[name]:.9g}" for name in MODEL_PARAMETERS)


def model_probes(folder, root, vdd, parameters, label):
    instances = []
    for mode in MODES:
        arguments = f"full={int(mode == 'full')} {model_arguments(parameters[mode])}"
        instances += [(f"{kind}_{mode}", kind, arguments) for kind in PROBES]
    # The model's decks read no header, so they take the estimated wire loads themselves.
    deck = probe_deck(folder / f"model_fit_{label}.sp", "Drain, source and pad probes of the model at f_s'",
                      f'.include "{root / CELLS}/wire_loads.spice"', root / CELLS, vdd, instances, MODEL_CORE, MODEL_CARD,
                      " ".join(f"{name}=0" for name in MODEL_PARAMETERS),
                      " ".join(f"{name}={{{name}}}" for name in MODEL_PARAMETERS))
    return probe_readings(run_ngspice(deck, folder), [name for name, _, _ in instances])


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


def fit(folder, header, netlist, root, vdd):
    parameters = block_parameters(folder, header, root)
    transistors = transistor_probes(folder, header, netlist, root, vdd)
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
# settles more slowly than the transistors from its start, and costs little, so it runs to 1.5 us
# and is timed from 1.1 us.
MODEL_OSCILLATOR = """\
* MODEL OSCILLATOR
* named as the fixture's, so the kick search drives both alike
.subckt model_oscillator {placeholders}
vsupply vdd 0 {{vdd}}
{model_core}
xfbar xa xb 0 fbar_package
.ends model_oscillator
{model_card}
"""

MODEL_START_SHARE = 0.9
MODEL_STOP = 1.5e-6
MODEL_WINDOW_START = 1.1e-6
TRANSISTOR_STOP = 435e-9
# The row compares two oscillators at one step, whose warp of the resonance cancels. 20 ps moved
# the difference by 3.9 ppm at tt and 0.6 ppm at ss_hot against 5 ps (make warp-model).
OSCILLATOR_STEP = "20e-12"


def oscillator_decks(folder, header, netlist, root, parameters):
    def saves(prefix, drains):
        return "\n".join(f".save v({prefix}{mode}{drains}.dp) v({prefix}{mode}{drains}.dn) "
                         f"i(l.{prefix}{mode}.xfbar.xfbar.lm) i(v.{prefix}{mode}.vsupply)" for mode in MODES)

    transistors = "\n".join(f"x{mode} oscillator full={int(mode == 'full')} supply={{vdd}}" for mode in MODES)
    models = "\n".join(f"xmodel_{mode} model_oscillator {model_arguments(parameters[mode])}" for mode in MODES)
    definition = MODEL_OSCILLATOR.format(placeholders=" ".join(f"{name}=0" for name in MODEL_PARAMETERS),
                                         model_core=MODEL_CORE, model_card=MODEL_CARD)
    return (
        command.kicked_deck(folder / "model_transistors.sp", "Transistors beside the model, both modes", header,
                            netlist, root, f"{transistors}\n{saves('x', '.xdut')}", MODES, TRANSISTOR_STOP,
                            max_step=OSCILLATOR_STEP),
        command.kicked_deck(folder / "model_oscillators.sp", "Model oscillation frequency in both modes", header,
                            netlist, root, f"{definition}\n{models}\n{saves('xmodel_', '')}",
                            [f"model_{mode}" for mode in MODES], MODEL_STOP,
                            f"set start_share = {MODEL_START_SHARE}", OSCILLATOR_STEP))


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
STARTUP_DECK = """\
Model start-up from a 100 uV differential kick in economy mode
.include "{root}/cells/wire_loads.spice"
.include "{root}/benches/resonator.spice"
.param vdd={vdd}
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

vsupply vdd 0 {{vdd}}
{model_core}
xfbar xa xb 0 fbar_package

* KICK
* the startup bench's 0.3 uA step between the drains
ikick dp dn pwl(0 0 1n 0 1.01n 0.3u)
{model_card}

.save v(dp) v(dn) i(l.xfbar.xfbar.lm) v(xfbar.xfbar.motional_1) v(xfbar.xfbar.motional_2)

.control
set num_threads=1
set filetype=binary
option interp
tran 0.1n {stop} 0 {step}
write {name}.raw
.endc
.end
"""


# At ss_hot, 20 ps moved the time to 90% by 0.1% and the growth figure by 0.07% against 10 ps
# (make warp-model_startup and warp-model_growth), and 10 ps had moved them by 0.02% and 0.01%
# against 5 ps.
STARTUP_STEP = "20e-12"


def startup_deck(folder, root, vdd, values, stop=STARTUP_STOP, name="model_startup"):
    deck = folder / f"{name}.sp"
    step = command.run_step(STARTUP_STEP)
    core = MODEL_CORE
    for parameter in MODEL_PARAMETERS:
        core = core.replace(f"{{{parameter}}}", f"{values[parameter]:.9g}")
    deck.write_text(STARTUP_DECK.format(root=root, vdd=vdd, model_core=core, model_card=MODEL_CARD,
                                        stop=stop, step=step, name=name))
    return deck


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


def startup(folder):
    plot = post.only_plot(folder / "model_startup.raw", "transient")
    t = plot["time"].real
    omega = 2 * math.pi * post.computed_resonance()
    current = plot["i(l.xfbar.xfbar.lm)"].real
    capacitor = (plot["v(xfbar.xfbar.motional_1)"] - plot["v(xfbar.xfbar.motional_2)"]).real
    amplitude = motional_amplitude(current, capacitor, omega)
    post.say("settled_motional_ma", float(np.mean(amplitude[t >= t[-1] - SETTLED_SPAN])) * 1e3)

    try:
        post.say("growth_econ", early_growth(plot))
    except measure.MeasurementError as failure:
        print(f"no growth figure over the first {GROWTH_SPAN * 1e9:.0f} ns: {failure}")
    rise = rise_time(t, amplitude, post.KICK_TIME)
    if rise is None:
        print(f"the model has not started and settled within {STARTUP_STOP * 1e6:g} us, "
              "so the run length stands as its time")
        rise = STARTUP_STOP
    post.say("t90_econ_us", rise * 1e6)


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
    run_ngspice(startup_deck(folder, root, vdd, parameters["econ"]), folder)
    startup(folder)


def growth_bench():
    header, netlist, folder, vdd = environment()
    root = Path.cwd()
    parameters, residuals = fit(folder, header, netlist, root, vdd)
    print_parameters(parameters, residuals)
    run_ngspice(startup_deck(folder, root, vdd, parameters["econ"], GROWTH_SPAN, "model_growth"), folder)
    growth(folder)


BENCHES = {"model": model_bench, "startup": startup_bench, "growth": growth_bench}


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
