import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, network, rawfile


SERIES_CAP = 1.75e-12
DEFAULT_CODE = 0
CODES = range(8)
MODES = ("econ", "full")
TIMED_CYCLES = 200
WINDOW_START = 100e-9
REFERENCE_START = 5e-9
FLATNESS_LIMIT_PCT = 2.0
KICK_TIME = 1.01e-9
PEDESTAL_TIME = 10e-9
SUPPLIES = {"low": 1.62, "middle": 1.80, "high": 1.98}
TEMPERATURES = (-40, 27, 125)
DUTY_CYCLES = 40
DUTY_START = 40e-9
# economy to full at 400 ns and back at 1200 ns, each read until just before the next switch
SWITCH_WINDOWS = {"up": (390e-9, 1190e-9), "down": (1190e-9, 1600e-9)}


class PostError(RuntimeError):
    pass


def computed_resonance():
    return network.series_resonance(SERIES_CAP)[0]


def say(name, value):
    if not math.isfinite(value):
        raise PostError(f"{name} is not a finite number")
    print(f"{name} = {value:.7g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    return Path(folder)


def only_plot(path, kind):
    plots = rawfile.read(path)
    if len(plots) != 1 or kind not in plots[0].name.lower():
        raise PostError(f"{path} holds {[plot.name for plot in plots]}, not one {kind} plot")
    return plots[0]


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise PostError("SIGNOFF_VDD is not set to a number") from None


# BROKEN LOOP
def least_code_gain(gains):
    """The least loop gain over every C_L code and the code that gives it; a code left out fails."""
    missing = [code for code in CODES if code not in gains]
    if missing:
        raise PostError(f"no loop gain for C_L codes {missing}")
    code = min(CODES, key=lambda code: gains[code])
    return gains[code], code


def broken_loop_transfer(fine, wide, instance):
    def transfer(plot):
        drain = plot[f"v({instance}.dn_a)"] - plot[f"v({instance}.dp_a)"]
        gate = plot[f"v({instance}.gp_a)"] - plot[f"v({instance}.gn_a)"]
        return plot["frequency"].real, drain / gate

    fine_frequency, fine_a = transfer(fine)
    wide_frequency, wide_a = transfer(wide)
    below = wide_frequency < fine_frequency[0]
    above = wide_frequency > fine_frequency[-1]
    frequency = np.concatenate([wide_frequency[below], fine_frequency, wide_frequency[above]])
    return frequency, np.concatenate([wide_a[below], fine_a, wide_a[above]])


def loop(folder):
    fine = only_plot(folder / "loop_fine.raw", "ac")
    wide = only_plot(folder / "loop_wide.raw", "ac")
    target = computed_resonance()

    fine_band = fine["frequency"].real[[0, -1]]
    spurs = []
    for mode in MODES:
        gains = {}
        for code in CODES:
            reading = measure.loop_reading(*broken_loop_transfer(fine, wide, f"x{mode}{code}"), target)
            if not fine_band[0] < reading.frequency < fine_band[1]:
                raise PostError(f"{mode} code {code}: the main crossing at {reading.frequency / 1e6:.3f} MHz "
                                f"lies outside the fine sweep")
            gains[code] = reading.gain
            say(f"gain_{mode}_code{code}", reading.gain)
            say(f"main_offset_{mode}_code{code}_ppm", (reading.frequency / target - 1) * 1e6)
            if code == DEFAULT_CODE:
                say(f"gain_{mode}", reading.gain)
            if reading.spur_db is None:
                print(f"{mode} code {code}: no other zero-phase crossing from 100 MHz to 20 GHz")
                continue
            say(f"spur_db_{mode}_code{code}", reading.spur_db)
            say(f"spur_mhz_{mode}_code{code}", reading.spur_frequency / 1e6)
            spurs.append(reading.spur_db)
        least, code = least_code_gain(gains)
        say(f"gain_{mode}_least", least)
        say(f"gain_{mode}_least_code", code)
    if spurs:
        say("spur_db", max(spurs))


# FREE-RUNNING OSCILLATOR
def motional_current(plot, instance):
    return plot[f"i(l.{instance}.xfbar.xfbar.lm)"].real


def start_figure(t, current, label, window_start=WINDOW_START, cycles=TIMED_CYCLES):
    say(f"start_{label}_pct", measure.start_offset(t, current, REFERENCE_START, window_start, cycles))


def settled_frequency(t, drains, current, mode, level=0.0, window_start=WINDOW_START):
    """The frequency over the timed window, or None where the envelope has not grown into it and stopped."""
    # Growth is read on the motional current. The full-mode drain swing is compressed by the tail
    # current, and after a start near the settled swing it runs 1 to 2% high for the first 30 ns
    # or so, which would hide whether the resonator grows. Flatness stays on the drains.
    growth = measure.settling(t, current, window_start, TIMED_CYCLES, REFERENCE_START).growth
    flatness = measure.settling(t, drains, window_start, TIMED_CYCLES, REFERENCE_START).flatness_pct
    say(f"growth_{mode}", growth)
    say(f"flatness_{mode}_pct", flatness)
    if growth <= 1 or abs(flatness) > FLATNESS_LIMIT_PCT:
        print(f"{mode} mode has not settled into the timed window, so no frequency is given")
        return None
    return measure.frequency(t, drains, TIMED_CYCLES, window_start, level)


def window_mean(t, values):
    inside = (t >= WINDOW_START)
    if np.count_nonzero(inside) < 2:
        raise PostError("the run ends before the timed window")
    t, values = t[inside], values[inside]
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def osc(folder):
    plot = only_plot(folder / "osc.raw", "transient")
    t = plot["time"].real
    target = computed_resonance()

    for mode in MODES:
        drains = plot[f"v(x{mode}.xdut.dp)"] - plot[f"v(x{mode}.xdut.dn)"]
        current = motional_current(plot, f"x{mode}")
        start_figure(t, current, mode)
        reading = settled_frequency(t, drains, current, mode)
        if reading is not None:
            say(f"freq_error_{mode}_ppm", abs(reading.frequency / target - 1) * 1e6)
            say(f"freq_offset_{mode}_ppm", (reading.frequency / target - 1) * 1e6)
            say(f"drift_{mode}_ppm", reading.drift_ppm)
            if mode == "full":
                clock = measure.frequency(t, plot["v(xfull.clk)"], TIMED_CYCLES, WINDOW_START, supply_volts() / 2)
                say("out_freq_error_ppm", abs(clock.frequency / target - 1) * 1e6)
        say(f"idd_{mode}_ma", -window_mean(t, plot[f"i(v.x{mode}.vsupply)"]) * 1e3)
        say(f"drain_swing_{mode}_v", float(np.max(drains[t >= WINDOW_START])))


def startup(folder):
    plot = only_plot(folder / "startup.raw", "transient")
    t = plot["time"].real
    drains = plot["v(dp)"] - plot["v(dn)"]
    # The step leaves the drains apart by the kick itself, far more than the early swing, so
    # cycles are counted about the level after the step.
    level = float(np.median(drains[t > KICK_TIME + PEDESTAL_TIME]))
    say("kick_uv", -level * 1e6)
    say("growth_econ", measure.envelope_ratio(t, drains, KICK_TIME, level=level))


def push(folder):
    plot = only_plot(folder / "push.raw", "transient")
    t = plot["time"].real
    target = computed_resonance()
    readings = {}
    for name, supply in SUPPLIES.items():
        current = motional_current(plot, f"x{name}")
        start_figure(t, current, name)
        reading = settled_frequency(t, plot[f"v(x{name}.xdut.dp)"] - plot[f"v(x{name}.xdut.dn)"], current, name)
        if reading is None:
            return
        say(f"freq_offset_{name}_ppm", (reading.frequency / target - 1) * 1e6)
        say(f"drift_{name}_ppm", reading.drift_ppm)
        readings[supply] = reading.frequency
    say("pushing_full_ppm_per_v", measure.pushing(readings))


def tempco(folder):
    target = computed_resonance()
    for mode in MODES:
        frequencies = []
        for temperature in TEMPERATURES:
            label = f"{mode}_{temperature}".replace("-", "minus")
            plot = only_plot(folder / f"tempco_{temperature}.raw", "transient")
            drains = plot[f"v(x{mode}.xdut.dp)"] - plot[f"v(x{mode}.xdut.dn)"]
            current = motional_current(plot, f"x{mode}")
            start_figure(plot["time"].real, current, label)
            reading = settled_frequency(plot["time"].real, drains, current, label)
            if reading is None:
                break
            say(f"freq_offset_{label}_ppm", (reading.frequency / target - 1) * 1e6)
            say(f"drift_{label}_ppm", reading.drift_ppm)
            frequencies.append(reading.frequency)
        else:
            say(f"span_{mode}_ppm", measure.span(frequencies, target))


def duty(folder):
    plot = only_plot(folder / "duty.raw", "transient")
    t = plot["time"].real
    for mode in MODES:
        start_figure(t, motional_current(plot, f"x{mode}"), mode, DUTY_START, DUTY_CYCLES)
        say(f"duty_{mode}_pct", measure.duty_cycle(t, plot[f"v(x{mode}.clk)"], supply_volts() / 2, DUTY_CYCLES, DUTY_START))


def mode_switch(folder):
    plot = only_plot(folder / "mode_switch.raw", "transient")
    for label, (start, stop) in SWITCH_WINDOWS.items():
        reading = measure.clock_gaps(plot["time"].real, plot["v(clk)"].real, supply_volts() / 2, start, stop)
        say(f"clk_gap_{label}_ns", reading.longest_gap * 1e9)
        say(f"clk_pulse_{label}_ns", reading.shortest_pulse * 1e9)


BENCHES = {"loop": loop, "osc": osc, "startup": startup, "push": push, "tempco": tempco, "duty": duty,
           "mode_switch": mode_switch}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m bobreso.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](run_folder())
    except (PostError, measure.MeasurementError, rawfile.RawFileError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
