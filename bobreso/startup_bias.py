import sys

import numpy as np

from . import measure, post, rawfile
from .post import PostError, say

RAMPS = ("fast", "slow")
MODES = ("full", "econ")
SETTLED_SHARE = 0.1
START_FRACTION = 0.95
LEAST_STARTED = 0.5               # of the operating point, below which no start is timed

# An operating point below a twentieth of the nominal current (20 uA in, 2.2 mA a side out in
# economy) gives nothing to compare the ramps with.
LEAST_REFERENCE = 1e-6
LEAST_TAIL = 0.2e-3
LEAST_CORE = 0.3e-6               # the PTAT core's branch carries 5 to 9 uA over the corners
CORE = "i(@m.xecon.xbias.xmc.msky130_fd_pr__nfet_01v8[id])"


def settled(t, current, share=SETTLED_SHARE):
    """Mean over the last share of the run."""
    t, current = measure.waveform(t, current)
    if not 0 < share <= 1:
        raise measure.MeasurementError(f"settled share {share} is not within (0, 1]")
    inside = t >= t[-1] - share * (t[-1] - t[0])
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("fewer than two samples in the settled part of the run")
    t, current = t[inside], current[inside].astype(float)
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def start_time(t, current, final, fraction=START_FRACTION):
    """Time after which the current stays at or above fraction of final, or None where it ends
    below that."""
    t, current = measure.waveform(t, current)
    current = current.astype(float)
    if not final > 0:
        raise measure.MeasurementError(f"final current {final:g} A is not positive")
    level = fraction * final
    below = np.nonzero(current < level)[0]
    if below.size == 0:
        raise measure.MeasurementError("the current is at its final value from the first sample, so no ramp is seen")
    last = below[-1]
    if last == t.size - 1:
        return None
    share = (level - current[last]) / (current[last + 1] - current[last])
    return float(t[last] + share * (t[last + 1] - t[last]))


def largest_magnitude(t, current):
    t, current = measure.waveform(t, current)
    return float(np.max(np.abs(current)))


# CURRENTS OF ONE INSTANCE
def reference_current(plot, instance):
    return np.asarray(plot[f"i(v.{instance}.vreference)"]).real


def tail_current(plot, instance):
    return np.asarray(plot[f"i(v.{instance}.vtail_p)"]).real + np.asarray(plot[f"i(v.{instance}.vtail_n)"]).real


def core_current(plot):
    return np.asarray(plot[CORE]).real


def operating_point(plot, name):
    return float(reference_current(plot, f"x{name}")[0]), float(tail_current(plot, f"x{name}")[0])


# FIGURES
def figures(operating, ramps):
    """Prints the figures from the operating point and the transient plot of each ramp. A mode
    with no operating point to judge against prints none of its settled or start figures, so that
    their rows fail as not measured."""
    points = {}
    for mode in MODES:
        reference, tail = operating_point(operating, mode)
        say(f"iref_op_{mode}_ua", reference * 1e6)
        say(f"itail_op_{mode}_ma", tail * 1e3)
        if reference < LEAST_REFERENCE or tail < LEAST_TAIL:
            print(f"{mode} mode carries {reference * 1e6:.4g} uA of reference and {tail * 1e3:.4g} mA of tail at "
                  "its operating point, too little to judge the ramps against, so its settled and start figures "
                  "are not given")
        points[mode] = {"ref": reference, "tail": tail}
    core = float(core_current(operating)[0])
    say("icore_op_econ_ua", core * 1e6)
    if core < LEAST_CORE:
        print(f"the PTAT core carries {core * 1e6:.4g} uA at its operating point, so its settled and start "
              "figures are not given")

    # An open pin leaves nodes that only leakage charges, which the runs do not see settle, so
    # the operating point counts among the open readings.
    opened = {name: [abs(reading)] for name, reading in zip(("ref", "tail"), operating_point(operating, "full_open"))}
    for name, reading in zip(("ref", "tail"), operating_point(operating, "econ_open")):
        opened[name].append(abs(reading))
    for ramp in RAMPS:
        plot = ramps[ramp]
        t = plot["time"].real
        starts = []
        for mode in MODES:
            currents = {"ref": reference_current(plot, f"x{mode}"), "tail": tail_current(plot, f"x{mode}")}
            finals = {name: settled(t, current) for name, current in currents.items()}
            say(f"iref_{ramp}_{mode}_ua", finals["ref"] * 1e6)
            say(f"itail_{ramp}_{mode}_ma", finals["tail"] * 1e3)

            ratios = []
            for name, current in currents.items():
                point = points[mode][name]
                if point < (LEAST_REFERENCE if name == "ref" else LEAST_TAIL):
                    continue
                ratio = finals[name] / point
                say(f"settled_{name}_{ramp}_{mode}", ratio)
                ratios.append(ratio)
                begun = start_time(t, current, finals[name]) if ratio >= LEAST_STARTED else None
                if begun is None:
                    print(f"{ramp} ramp, {mode} mode: the {name} current has not started, "
                          "so the run length stands as its start time")
                    begun = float(t[-1])
                say(f"tstart_{name}_{ramp}_{mode}_us", begun * 1e6)
                starts.append(begun)
            if len(ratios) == 2:
                say(f"settled_{ramp}_{mode}", min(ratios))

            # IREF OPEN
            instance = f"x{mode}_open"
            for name, current in (("ref", reference_current(plot, instance)), ("tail", tail_current(plot, instance))):
                peak = largest_magnitude(t, current)
                say(f"open_{name}_{ramp}_{mode}_ua", peak * 1e6)
                opened[name].append(peak)

        # PTAT CORE
        if core >= LEAST_CORE:
            current = core_current(plot)
            final = settled(t, current)
            say(f"settled_core_{ramp}", final / core)
            begun = start_time(t, current, final) if final / core >= LEAST_STARTED else None
            if begun is None:
                print(f"{ramp} ramp: the PTAT core has not started, so the run length stands as its start time")
                begun = float(t[-1])
            say(f"tstart_core_{ramp}_us", begun * 1e6)
            starts.append(begun)
        if len(starts) == 2 * len(MODES) + 1:
            say(f"tstart_{ramp}_us", max(starts) * 1e6)
    say("open_ref_ua", max(opened["ref"]) * 1e6)
    say("open_tail_ua", max(opened["tail"]) * 1e6)


def bench(folder):
    operating = post.only_plot(folder / "bias_op.raw", "operating point")
    figures(operating, {ramp: post.only_plot(folder / f"bias_{ramp}.raw", "transient") for ramp in RAMPS})


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments:
        print("usage: python3 -m bobreso.startup_bias", file=sys.stderr)
        return 2
    try:
        bench(post.run_folder())
    except (PostError, measure.MeasurementError, rawfile.RawFileError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
