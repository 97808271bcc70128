import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bobreso import command, measure, model, post, rawfile

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def loop_plot(run, output):
    folder = run / "spec" / "loop" / "tt"
    fine = post.only_plot(folder / "loop_fine.raw", "ac")
    wide = post.only_plot(folder / "loop_wide.raw", "ac")
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for mode, colour in (("econ", "tab:blue"), ("full", "tab:red")):
        frequency, a = post.broken_loop_transfer(fine, wide, f"x{mode}0")
        gain.semilogx(frequency / 1e6, 20 * np.log10(np.abs(a) ** 2), colour, label=f"{mode}, code 0")
        phase.semilogx(frequency / 1e6, np.degrees(np.angle(a)), colour)
    gain.axhline(-6, color="grey", linestyle=":")
    gain.set_ylabel("loop gain |A|^2 (dB)")
    gain.set_ylim(-40, 15)
    gain.legend()
    phase.axhline(0, color="grey", linestyle=":")
    phase.set_ylabel("phase of A (deg)")
    phase.set_xlabel("frequency (MHz)")
    figure.suptitle("Broken loop, tt, extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def envelope_plot(run, output):
    plot = post.only_plot(run / "spec" / "osc" / "tt" / "osc.raw", "transient")
    t = plot["time"].real
    figure, axis = plt.subplots(figsize=(6, 3))
    for mode, colour in (("full", "tab:red"), ("econ", "tab:blue")):
        drains = plot[f"v(x{mode}.xdut.dp)"] - plot[f"v(x{mode}.xdut.dn)"]
        starts, amplitudes = measure.cycle_amplitudes(t, drains, 5e-9)
        axis.plot(starts * 1e6, amplitudes, colour, label=mode)
    axis.axvspan(post.WINDOW_START * 1e6, (post.WINDOW_START + post.TIMED_CYCLES / 606.4e6) * 1e6,
                 color="grey", alpha=0.2, label="timed window")
    axis.set_xlabel("time after the kick (us)")
    axis.set_ylabel("drain swing, peak to peak (V)")
    axis.legend()
    figure.suptitle("Differential drain swing, tt, extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def waveform_plot(run, output):
    plot = post.only_plot(run / "spec" / "osc" / "tt" / "osc.raw", "transient")
    t = plot["time"].real
    shown = (t >= 300e-9) & (t <= 306e-9)
    figure, (drains, clock) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    for mode, colour in (("full", "tab:red"), ("econ", "tab:blue")):
        drains.plot(t[shown] * 1e9, (plot[f"v(x{mode}.xdut.dp)"] - plot[f"v(x{mode}.xdut.dn)"]).real[shown],
                    colour, label=mode)
        clock.plot(t[shown] * 1e9, plot[f"v(x{mode}.clk)"].real[shown], colour)
    drains.set_ylabel("v(dp) - v(dn) (V)")
    drains.legend(loc="upper right")
    clock.set_ylabel("clk (V)")
    clock.set_xlabel("time (ns)")
    figure.suptitle("Drains and clock into 50 fF, tt, extracted core and buffer")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def printed(folder, names):
    return command.echoed((folder / "post.log").read_text(), names)


def frequency_plot(run, output):
    figure, (temperature, supply) = plt.subplots(1, 2, figsize=(7, 3.2))
    for corner in CORNERS:
        folder = run / "spec" / "tempco" / corner
        for mode, style in (("full", "-"), ("econ", "--")):
            names = [f"freq_offset_{mode}_{str(value).replace('-', 'minus')}_ppm" for value in post.TEMPERATURES]
            values = printed(folder, names)
            temperature.plot(post.TEMPERATURES, [values[name] for name in names], style, color=COLOURS[corner],
                             marker="o", label=f"{corner}" if mode == "full" else None)
        names = [f"freq_offset_{name}_ppm" for name in post.SUPPLIES]
        values = printed(run / "spec" / "push" / corner, names)
        supply.plot(list(post.SUPPLIES.values()), [values[name] for name in names], "-", color=COLOURS[corner],
                    marker="o")
    temperature.set_xlabel("temperature (C)")
    temperature.set_ylabel("offset from f_s' at a 20 ps step (ppm)")
    temperature.set_title("full (solid), economy (dashed)", fontsize=9)
    temperature.legend(fontsize=8)
    supply.set_xlabel("supply (V)")
    supply.set_title("full mode", fontsize=9)
    figure.suptitle("Frequency against temperature and supply, extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def startup_plot(run, output, corner="tt"):
    transistors = post.only_plot(run / "spec" / "startup" / corner / "startup.raw", "transient")
    behaviour = post.only_plot(run / "spec" / "model_startup" / corner / "model_startup.raw", "transient")
    figure, (early, whole) = plt.subplots(1, 2, figsize=(7, 3.2))
    for plot, label, colour in ((transistors, "transistors", "black"), (behaviour, "model", "tab:orange")):
        t = plot["time"].real
        drains = (plot["v(dp)"] - plot["v(dn)"]).real
        inside = t <= model.GROWTH_SPAN
        level = float(np.median(drains[inside & (t > post.KICK_TIME + post.PEDESTAL_TIME)]))
        starts, amplitudes = measure.cycle_amplitudes(t[inside], drains[inside], post.KICK_TIME, level)
        shown = starts >= 20e-9
        early.semilogy(starts[shown] * 1e9, amplitudes[shown] * 1e6, color=colour, label=label)
    t = behaviour["time"].real
    omega = 2 * np.pi * post.computed_resonance()
    current = behaviour["i(l.xfbar.xfbar.lm)"].real
    capacitor = (behaviour["v(xfbar.xfbar.motional_1)"] - behaviour["v(xfbar.xfbar.motional_2)"]).real
    whole.semilogy(t * 1e6, model.motional_amplitude(current, capacitor, omega) * 1e3, color="tab:orange")
    whole.axvline(20, color="grey", linestyle=":")
    whole.set_ylim(1e-6, 30)
    early.set_xlabel("time after the kick (ns)")
    early.set_ylabel("drain swing, peak to peak (uV)")
    early.legend(fontsize=8)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("model motional current (mA)")
    figure.suptitle(f"Economy start-up from a 100 uV kick, {corner}")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plots.py RUN_FOLDER OUTPUT_FOLDER")
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    loop_plot(run, output / "loop_gain.png")
    envelope_plot(run, output / "drain_swing.png")
    waveform_plot(run, output / "waveforms.png")
    frequency_plot(run, output / "frequency.png")
    startup_plot(run, output / "startup.png")
