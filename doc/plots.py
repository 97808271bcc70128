import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bobreso import measure, post, rawfile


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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plots.py RUN_FOLDER OUTPUT_FOLDER")
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    loop_plot(run, output / "loop_gain.png")
    envelope_plot(run, output / "drain_swing.png")
