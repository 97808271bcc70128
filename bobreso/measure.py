import math
from typing import NamedTuple

import numpy as np


PERIOD_TOLERANCE = 0.1


class MeasurementError(ValueError):
    pass


class FrequencyReading(NamedTuple):
    frequency: float
    drift_ppm: float


class Settling(NamedTuple):
    growth: float
    flatness_pct: float


class LoopReading(NamedTuple):
    frequency: float
    gain: float
    spur_db: float | None
    spur_frequency: float | None


# INPUT CHECKS
def waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"sweep and signal differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasurementError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("nan or inf in the data")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("sweep does not strictly increase")
    return t, v


def whole_count(value, name, least=1):
    if isinstance(value, bool) or int(value) != value or value < least:
        raise MeasurementError(f"{name} must be a whole number of at least {least}, got {value}")
    return int(value)


# EDGES
def crossings(t, v, level=0.0, edge="rise"):
    t, v = waveform(t, v)
    if np.iscomplexobj(v):
        raise MeasurementError("crossings need a real signal")
    v = v.astype(float)
    before = v[:-1] - level
    after = v[1:] - level
    if edge == "rise":
        found = np.nonzero((before < 0) & (after >= 0))[0]
    elif edge == "fall":
        found = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', got '{edge}'")

    fraction = before[found] / (before[found] - after[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def rising_edges(t, v, start, count, level=0.0):
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < count:
        raise MeasurementError(
            f"only {max(edges.size - 1, 0)} whole cycles after {start:g} s, {count - 1} needed")
    edges = edges[:count]

    # A glitch adds an edge pair, which would pass for a short period
    periods = np.diff(edges)
    typical = np.median(periods)
    irregular = np.nonzero(np.abs(periods / typical - 1) > PERIOD_TOLERANCE)[0]
    if irregular.size:
        raise MeasurementError(f"irregular period starting at {edges[irregular[0]]:g} s")
    return edges


# FREQUENCY AND DUTY CYCLE
def frequency(t, v, cycles, start, level=0.0):
    cycles = whole_count(cycles, "cycles", least=2)
    edges = rising_edges(t, v, start, cycles + 1, level)
    half = cycles // 2

    mean = cycles / (edges[-1] - edges[0])
    first = half / (edges[half] - edges[0])
    second = (cycles - half) / (edges[-1] - edges[half])
    return FrequencyReading(float(mean), float((second - first) / mean * 1e6))


def duty_cycle(t, v, level, cycles, start):
    cycles = whole_count(cycles, "cycles")
    rises = rising_edges(t, v, start, cycles + 1, level)
    falls = crossings(t, v, level, "fall")

    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasurementError(
                f"{inside.size} falling edges in the period starting at {begin:g} s")
        shares.append((inside[0] - begin) / (end - begin))
    return float(np.mean(shares) * 100)


class ClockGaps(NamedTuple):
    longest_gap: float
    shortest_pulse: float


def clock_gaps(t, v, level, start, stop):
    """Longest time without an edge and shortest time between two edges, over start to stop.

    A clock that stops before the window ends counts its tail as a gap. A pulse is only ever
    measured between two edges, so the ends of the window never pass for a short pulse."""
    t, v = waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the sweep")
    edges = np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} edges between {start:g} and {stop:g} s, no whole pulse")
    bounded = np.diff(np.concatenate([[start], edges, [stop]]))
    return ClockGaps(float(np.max(bounded)), float(np.min(np.diff(edges))))


# ENVELOPE
def cycle_amplitudes(t, v, start, level=0.0):
    t, v = waveform(t, v)
    edges = crossings(t, v, level)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasurementError(f"no whole cycle after {start:g} s")

    starts = []
    amplitudes = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = v[np.searchsorted(t, begin):np.searchsorted(t, end, side="right")]
        if inside.size < 2:
            raise MeasurementError(f"period starting at {begin:g} s has fewer than two samples")
        starts.append(begin)
        amplitudes.append(inside.max() - inside.min())
    return np.array(starts), np.array(amplitudes)


def mean_amplitude(amplitudes, first, last, label):
    if amplitudes.size < last:
        raise MeasurementError(f"{label} window needs {last} cycles, found {amplitudes.size}")
    return float(np.mean(amplitudes[first:last]))


def envelope_ratio(t, v, kick, early=(20, 40), late=(280, 300), level=0.0):
    for window in (early, late):
        if len(window) != 2 or not 0 <= window[0] < window[1]:
            raise MeasurementError(f"bad cycle window {window}")
    if early[1] > late[0]:
        raise MeasurementError("early window must end before the late one")

    # Cycles count from the first rising crossing after the kick. Each cycle
    # is read from crossing to crossing, so the pedestal that the kick leaves
    # on the drains is skipped until the oscillation first crosses zero.
    _, amplitudes = cycle_amplitudes(t, v, kick, level)
    early_mean = mean_amplitude(amplitudes, *early, "early")
    late_mean = mean_amplitude(amplitudes, *late, "late")
    if early_mean <= 0:
        raise MeasurementError("no swing in the early window")
    return late_mean / early_mean


def settling(t, v, window_start, cycles, reference_start, reference_cycles=10):
    cycles = whole_count(cycles, "cycles", least=2)
    reference_cycles = whole_count(reference_cycles, "reference cycles")
    if reference_start >= window_start:
        raise MeasurementError("reference must come before the window")

    _, window = cycle_amplitudes(t, v, window_start)
    _, reference = cycle_amplitudes(t, v, reference_start)
    window_mean = mean_amplitude(window, 0, cycles, "timed")
    reference_mean = mean_amplitude(reference, 0, reference_cycles, "reference")
    if reference_mean <= 0 or window_mean <= 0:
        raise MeasurementError("no swing to compare")

    half = cycles // 2
    first = np.mean(window[:half])
    second = np.mean(window[half:cycles])
    return Settling(window_mean / reference_mean, float((second - first) / window_mean * 100))


def start_offset(t, v, reference_start, window_start, cycles, reference_cycles=10):
    """The swing just after the kick against that at the end of the timed window, in percent."""
    cycles = whole_count(cycles, "cycles", least=2)
    reference_cycles = whole_count(reference_cycles, "reference cycles")
    if reference_cycles > cycles:
        raise MeasurementError("the end of the window is shorter than the reference")
    if reference_start >= window_start:
        raise MeasurementError("reference must come before the window")

    _, start = cycle_amplitudes(t, v, reference_start)
    _, window = cycle_amplitudes(t, v, window_start)
    start_mean = mean_amplitude(start, 0, reference_cycles, "start")
    end_mean = mean_amplitude(window, cycles - reference_cycles, cycles, "timed")
    if end_mean <= 0:
        raise MeasurementError("no swing at the end of the window")
    return (start_mean / end_mean - 1) * 100


# BROKEN LOOP
def zero_phase_crossings(f, a, falling_only=False):
    f, a = waveform(f, a)
    a = a.astype(complex)
    imaginary = a.imag

    found = []
    for index in range(f.size - 1):
        before = imaginary[index]
        after = imaginary[index + 1]
        falling = before > 0 >= after
        if not (before < 0 <= after or falling) or falling_only and not falling:
            continue
        fraction = before / (before - after)
        frequency_here = f[index] + fraction * (f[index + 1] - f[index])
        value = a[index] + fraction * (a[index + 1] - a[index])
        if value.real > 0:
            found.append((float(frequency_here), complex(value)))
    return found


def loop_reading(f, a, f_target):
    # The main crossing is one where the phase falls through zero, as at a series resonance.
    # The rising crossing at the parallel resonance carries no oscillation, and can lie nearer.
    found = zero_phase_crossings(f, a)
    falling = zero_phase_crossings(f, a, falling_only=True)
    if not falling:
        raise MeasurementError("the broken loop has no zero-phase crossing with falling phase")

    frequency_main, value_main = min(falling, key=lambda crossing: abs(crossing[0] - f_target))
    others = [crossing for crossing in found if crossing[0] != frequency_main]
    if not others:
        return LoopReading(frequency_main, abs(value_main) ** 2, None, None)

    frequency_spur, value_spur = max(others, key=lambda crossing: abs(crossing[1]))
    spur_db = 20 * math.log10(abs(value_spur) ** 2)
    return LoopReading(frequency_main, abs(value_main) ** 2, spur_db, frequency_spur)


# FREQUENCY AGAINST A CONDITION
def pushing(readings):
    """The steepest slope between neighbouring points, in ppm of the mean frequency per unit of the condition."""
    points = sorted(readings.items())
    if len(points) < 2:
        raise MeasurementError("pushing needs at least two points")
    conditions = [condition for condition, _ in points]
    if len(set(conditions)) != len(conditions):
        raise MeasurementError("two readings at the same condition")
    mean = float(np.mean([frequency for _, frequency in points]))
    slopes = [abs(high - low) / (upper - lower) / mean * 1e6
              for (lower, low), (upper, high) in zip(points[:-1], points[1:])]
    return max(slopes)


def span(frequencies, reference):
    """The spread of the frequencies, in ppm of the reference."""
    frequencies = list(frequencies)
    if len(frequencies) < 2 or reference <= 0:
        raise MeasurementError("a span needs two frequencies and a positive reference")
    return (max(frequencies) - min(frequencies)) / reference * 1e6
