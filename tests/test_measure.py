import math

import numpy as np
import pytest

from bobreso import measure
from bobreso.measure import MeasurementError

FREQUENCY = 600e6
PERIOD = 1 / FREQUENCY
STEP = 5e-12


def sine(cycles, phase=0.3, amplitude=1.0, step=STEP):
    t = np.arange(0, cycles * PERIOD, step)
    return t, amplitude * np.sin(2 * np.pi * FREQUENCY * t + phase)


# CROSSINGS
def test_rising_and_falling_crossings():
    t, v = sine(10, phase=0.0)
    rises = measure.crossings(t, v, edge="rise")
    falls = measure.crossings(t, v, edge="fall")

    # The sample at t = 0 sits exactly on zero and is no crossing
    assert rises == pytest.approx(PERIOD * np.arange(1, 10), abs=1e-15)
    assert falls == pytest.approx(PERIOD * (np.arange(10) + 0.5), abs=1e-15)


def test_crossings_at_level():
    t, v = sine(4, phase=0.0)
    rises = measure.crossings(t, v, level=0.5)
    falls = measure.crossings(t, v, level=0.5, edge="fall")
    offset = math.asin(0.5) / (2 * np.pi * FREQUENCY)
    assert rises == pytest.approx(PERIOD * np.arange(4) + offset, abs=2e-14)
    assert falls == pytest.approx(PERIOD * (np.arange(4) + 0.5) - offset, abs=2e-14)


def test_crossings_interpolate_between_samples():
    rises = measure.crossings([0.0, 1.0, 2.0], [-1.0, 3.0, 5.0])
    assert rises == pytest.approx([0.25])


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [-1.0, 1.0, 2.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [-1.0, np.nan, 2.0]),
    ([0.0], [1.0]),
    ([0.0, 1.0], [-1j, 1j]),
])
def test_crossings_refuse_bad_data(t, v):
    with pytest.raises(MeasurementError):
        measure.crossings(t, v)


def test_crossings_refuse_unknown_edge():
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [-1.0, 1.0], edge="both")


# FREQUENCY
def test_frequency_of_steady_sine():
    t, v = sine(250)
    reading = measure.frequency(t, v, cycles=200, start=20 * PERIOD)
    assert reading.frequency == pytest.approx(FREQUENCY, rel=1e-8)
    assert abs(reading.drift_ppm) < 0.01


@pytest.mark.parametrize("drift_ppm", [100.0, -100.0])
def test_frequency_drift_sign(drift_ppm):
    # Frequency moves linearly in time, by drift_ppm over half the window
    cycles = 200
    t = np.arange(0, 220 * PERIOD, STEP)
    slope = drift_ppm * 1e-6 / (cycles / 2 * PERIOD)
    v = np.sin(2 * np.pi * FREQUENCY * (t + slope * t ** 2 / 2))

    # The sample at t = 0 is no crossing, so the window runs from crossing 1 to crossing 201
    def crossing(k):
        return (math.sqrt(1 + 2 * slope * k / FREQUENCY) - 1) / slope

    reading = measure.frequency(t, v, cycles=cycles, start=0.0)
    assert reading.frequency == pytest.approx(cycles / (crossing(201) - crossing(1)), rel=1e-9)
    assert reading.drift_ppm == pytest.approx(drift_ppm, rel=0.02)


def test_frequency_of_other_rate():
    t = np.arange(0, 100e-9, STEP)
    v = np.cos(2 * np.pi * 300e6 * t)
    assert measure.frequency(t, v, cycles=20, start=10e-9).frequency == pytest.approx(300e6, rel=1e-7)


def test_frequency_needs_enough_cycles():
    t, v = sine(50)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, cycles=200, start=0.0)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, cycles=10, start=45 * PERIOD)


@pytest.mark.parametrize("cycles", [0, 1, 2.5, -4])
def test_frequency_refuses_bad_count(cycles):
    t, v = sine(50)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, cycles=cycles, start=0.0)


def test_frequency_refuses_glitch():
    t, v = sine(250)
    glitch = (t > 100.1 * PERIOD) & (t < 100.12 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.frequency(t, np.where(glitch, -1.0, v), cycles=200, start=20 * PERIOD)


def test_frequency_of_flat_signal_raises():
    t = np.arange(0, 100e-9, STEP)
    with pytest.raises(MeasurementError):
        measure.frequency(t, np.zeros_like(t), cycles=10, start=0.0)


# DUTY CYCLE
def pulse_train(duty, cycles, edge=20e-12):
    t = np.arange(0, cycles * PERIOD, 1e-12)
    position = (t / PERIOD) % 1.0
    high = PERIOD * duty
    rise = np.clip(position * PERIOD / edge, 0, 1)
    fall = np.clip((high - position * PERIOD) / edge + 1, 0, 1)
    return t, 1.8 * np.minimum(rise, fall)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_of_pulses(duty):
    t, v = pulse_train(duty, 30)
    assert measure.duty_cycle(t, v, level=0.9, cycles=20, start=2 * PERIOD) == pytest.approx(duty * 100, abs=0.01)


def test_duty_cycle_of_offset_sine():
    t, v = sine(40)
    expected = (0.5 - math.asin(0.5) / math.pi) * 100
    assert measure.duty_cycle(t, v, level=0.5, cycles=30, start=PERIOD) == pytest.approx(expected, abs=0.01)


def test_duty_cycle_refuses_glitch():
    t, v = pulse_train(0.5, 30)
    glitch = (t > 10.2 * PERIOD) & (t < 10.25 * PERIOD)
    v = np.where(glitch, 0.0, v)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(t, v, level=0.9, cycles=20, start=2 * PERIOD)


def test_duty_cycle_needs_enough_cycles():
    t, v = pulse_train(0.5, 10)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(t, v, level=0.9, cycles=20, start=0.0)


def test_duty_cycle_never_crossing_raises():
    t, v = pulse_train(0.5, 10)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(t, v, level=2.0, cycles=5, start=0.0)


# CYCLE AMPLITUDES
def stepped_sine(amplitudes, cycles_each):
    # Amplitude changes at rising zero crossings, so the signal stays continuous
    t = np.arange(0, (len(amplitudes) * cycles_each + 1) * PERIOD, STEP)
    cycle = np.floor(t / PERIOD).astype(int) // cycles_each
    scale = np.asarray(amplitudes, dtype=float)[np.minimum(cycle, len(amplitudes) - 1)]
    return t, scale * np.sin(2 * np.pi * FREQUENCY * t)


def test_cycle_amplitudes_follow_steps():
    t, v = stepped_sine([1.0, 3.0], 10)
    starts, amplitudes = measure.cycle_amplitudes(t, v, start=0.0)

    # At the step the crossing interpolates between two amplitudes, so allow one sample step
    assert starts == pytest.approx(PERIOD * np.arange(1, 20), abs=STEP)
    assert amplitudes[:9] == pytest.approx(2.0, rel=1e-3)
    assert amplitudes[9:] == pytest.approx(6.0, rel=1e-3)


def test_cycle_amplitudes_of_flat_signal_raise():
    t = np.arange(0, 20 * PERIOD, STEP)
    with pytest.raises(MeasurementError):
        measure.cycle_amplitudes(t, np.full_like(t, 0.9), start=0.0)


@pytest.mark.parametrize("first, expected", [(0.97, -3.0), (1.03, 3.0)])
def test_start_offset_against_end_of_window(first, expected):
    t, v = stepped_sine([first, 1.0, 1.0, 1.0], 20)
    offset = measure.start_offset(t, v, reference_start=0.0, window_start=20.5 * PERIOD, cycles=50)
    assert offset == pytest.approx(expected, abs=0.05)


def test_start_offset_reads_end_not_middle_of_window():
    t, v = stepped_sine([1.0, 1.0, 2.0, 1.0], 20)
    offset = measure.start_offset(t, v, reference_start=0.0, window_start=20.5 * PERIOD, cycles=50)
    assert offset == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("reference_start, window_start, cycles", [
    (25 * PERIOD, 20.5 * PERIOD, 50),    # reference after the window
    (0.0, 20.5 * PERIOD, 5),             # fewer cycles than the reference
    (0.0, 20.5 * PERIOD, 70),            # window runs past the signal
])
def test_start_offset_refuses_bad_windows(reference_start, window_start, cycles):
    t, v = stepped_sine([1.0, 1.0, 1.0, 1.0], 20)
    with pytest.raises(MeasurementError):
        measure.start_offset(t, v, reference_start, window_start, cycles)


# ENVELOPE RATIO
def kicked(tau, pedestal, cycles=340):
    # A 600 MHz sine with envelope exp(t / tau) under a drain pedestal that decays in 4 cycles.
    # The pedestal starts 1000 times above the sine and is still 6 times above it 20 cycles
    # after the kick, so cycles timed from the kick would read its slope.
    kick = 5 * PERIOD
    t = np.arange(0, kick + cycles * PERIOD, STEP)
    after = np.clip(t - kick, 0, None)
    oscillation = 1e-3 * np.exp(after / tau) * np.sin(2 * np.pi * FREQUENCY * after + 0.4)
    drain = pedestal * np.exp(-after / (4 * PERIOD))
    return t, np.where(t >= kick, oscillation + drain, 0.0), kick


@pytest.mark.parametrize("tau", [0.5e-6, -0.5e-6])
def test_envelope_ratio_with_pedestal(tau):
    growth = math.exp(260 * PERIOD / tau)
    t, v, kick = kicked(tau, pedestal=1.0)
    _, sine_alone, _ = kicked(tau, pedestal=0.0)

    reading = measure.envelope_ratio(t, v, kick)
    assert reading == pytest.approx(growth, rel=0.01)
    assert reading == pytest.approx(measure.envelope_ratio(t, sine_alone, kick), rel=0.01)
    assert (reading > 1) == (tau > 0)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_envelope_ratio_about_a_step(offset):
    # A step kick leaves the signal offset by 100 times the sine, so only the level after the
    # step gives crossings
    growth = math.exp(260 * PERIOD / 0.5e-6)
    t, v, kick = kicked(0.5e-6, pedestal=1.0)
    stepped = np.where(t >= kick, v + offset, 0.0)
    assert measure.envelope_ratio(t, stepped, kick, level=offset) == pytest.approx(growth, rel=0.01)
    with pytest.raises(MeasurementError):
        measure.envelope_ratio(t, stepped, kick)


def test_envelope_ratio_of_steady_sine():
    t, v = sine(320)
    assert measure.envelope_ratio(t, v, kick=0.0) == pytest.approx(1.0, abs=1e-4)


def test_envelope_ratio_needs_late_window():
    t, v, kick = kicked(0.5e-6, pedestal=1.0, cycles=300)
    with pytest.raises(MeasurementError):
        measure.envelope_ratio(t, v, kick)


@pytest.mark.parametrize("early, late", [((40, 20), (280, 300)), ((20, 300), (280, 300)), ((20,), (280, 300))])
def test_envelope_ratio_refuses_bad_windows(early, late):
    t, v = sine(320)
    with pytest.raises(MeasurementError):
        measure.envelope_ratio(t, v, kick=0.0, early=early, late=late)


# SETTLING
@pytest.mark.parametrize("first, second", [(2.0, 2.2), (2.2, 2.0)])
def test_settling_figures(first, second):
    # Cycles 0 to 99 at amplitude 1, then 100 cycles at first and 100 at second
    t, v = stepped_sine([1.0, first, second], 100)
    reading = measure.settling(t, v, window_start=99.9 * PERIOD, cycles=200, reference_start=9.9 * PERIOD)

    mean = (first + second) / 2
    assert reading.growth == pytest.approx(mean, rel=1e-3)
    assert reading.flatness_pct == pytest.approx((second - first) / mean * 100, abs=0.01)


def test_settling_needs_whole_window():
    t, v = stepped_sine([1.0, 2.0], 99)
    with pytest.raises(MeasurementError):
        measure.settling(t, v, window_start=99.9 * PERIOD, cycles=200, reference_start=9.9 * PERIOD)


def test_settling_refuses_late_reference():
    t, v = stepped_sine([1.0, 2.0], 100)
    with pytest.raises(MeasurementError):
        measure.settling(t, v, window_start=10 * PERIOD, cycles=20, reference_start=50 * PERIOD)


# ZERO-PHASE CROSSINGS
def resonance(frequency, gain, centre, quality=50):
    detuning = frequency / centre - centre / frequency
    return gain / (1 + 1j * quality * detuning)


def test_zero_phase_crossing_of_resonance():
    frequency = np.linspace(550e6, 650e6, 1001)
    found = measure.zero_phase_crossings(frequency, resonance(frequency, 2.0, 603.33e6))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(603.33e6, rel=1e-6)
    assert found[0][1] == pytest.approx(2.0, abs=1e-3)


def test_inverted_resonance_has_no_zero_phase_crossing():
    frequency = np.linspace(550e6, 650e6, 1001)
    assert measure.zero_phase_crossings(frequency, -resonance(frequency, 2.0, 603.33e6)) == []


def crossing_data(crossings, first_falls=False):
    # Two samples around each crossing, imaginary parts alternating so that
    # there is no sign change between crossings
    frequencies = []
    values = []
    sign = 1.0 if first_falls else -1.0
    for centre, value in crossings:
        frequencies += [centre - 1e6, centre + 1e6]
        values += [value + sign * 0.1j, value - sign * 0.1j]
        sign = -sign
    return np.array(frequencies), np.array(values)


def test_zero_phase_crossings_in_order():
    frequency, a = crossing_data([(400e6, 0.3), (500e6, -4.0), (606e6, 1.5), (900e6, 0.5)])
    found = measure.zero_phase_crossings(frequency, a)
    assert [crossing[0] for crossing in found] == pytest.approx([400e6, 606e6, 900e6])
    assert [crossing[1] for crossing in found] == pytest.approx([0.3, 1.5, 0.5])


def test_zero_phase_crossings_refuse_bad_data():
    with pytest.raises(MeasurementError):
        measure.zero_phase_crossings([1e6, 2e6, 1.5e6], [1 - 1j, 1 + 1j, 1 + 2j])
    with pytest.raises(MeasurementError):
        measure.zero_phase_crossings([1e6, 2e6], [1 - 1j, complex(np.nan, 1)])


# LOOP READING
@pytest.mark.parametrize("low, high, spur_gain, spur_frequency", [
    (0.3, 0.5, 0.5, 900e6),
    (0.5, 0.3, 0.5, 400e6),
])
def test_loop_reading_picks_highest_spur(low, high, spur_gain, spur_frequency):
    frequency, a = crossing_data([(400e6, low), (606e6, 1.5), (900e6, high)])
    reading = measure.loop_reading(frequency, a, f_target=606.43e6)

    assert reading.frequency == pytest.approx(606e6)
    assert reading.gain == pytest.approx(2.25)
    assert reading.spur_db == pytest.approx(40 * math.log10(spur_gain))
    assert reading.spur_frequency == pytest.approx(spur_frequency)


def test_loop_reading_main_is_nearest_not_largest():
    frequency, a = crossing_data([(606e6, 1.2), (800e6, 2.0)], first_falls=True)
    reading = measure.loop_reading(frequency, a, f_target=606.43e6)
    assert reading.frequency == pytest.approx(606e6)
    assert reading.gain == pytest.approx(1.44)
    assert reading.spur_db == pytest.approx(20 * math.log10(4.0))
    assert reading.spur_frequency == pytest.approx(800e6)


@pytest.mark.parametrize("crossings, first_falls", [
    ([(603.9e6, 1.6), (608.5e6, 0.15)], True),
    ([(604.4e6, 0.15), (609.0e6, 1.6)], False),
])
def test_loop_reading_main_falls_through_zero(crossings, first_falls):
    # The rising crossing lies nearer f_target in both orders, and must not be taken as the main one
    frequency, a = crossing_data(crossings, first_falls)
    reading = measure.loop_reading(frequency, a, f_target=606.43e6)
    assert reading.gain == pytest.approx(2.56)
    assert reading.spur_db == pytest.approx(40 * math.log10(0.15))


def test_loop_reading_needs_falling_crossing():
    frequency, a = crossing_data([(606e6, 1.5)])
    with pytest.raises(MeasurementError):
        measure.loop_reading(frequency, a, f_target=606.43e6)


def test_loop_reading_ignores_antiphase_crossing():
    frequency, a = crossing_data([(500e6, -4.0), (606e6, 1.5)])
    reading = measure.loop_reading(frequency, a, f_target=606.43e6)
    assert reading.gain == pytest.approx(2.25)
    assert reading.spur_db is None
    assert reading.spur_frequency is None


def test_loop_reading_without_crossing_raises():
    frequency = np.linspace(550e6, 650e6, 101)
    with pytest.raises(MeasurementError):
        measure.loop_reading(frequency, 1.0 + 0.5j * np.ones(101), f_target=606e6)
    with pytest.raises(MeasurementError):
        measure.loop_reading(frequency, -resonance(frequency, 2.0, 606e6), f_target=606e6)


# PUSHING AND SPAN
@pytest.mark.parametrize("readings, expected", [
    ({1.62: 600e6, 1.80: 600.06e6, 1.98: 600.03e6}, 0.06e6 / 0.18 / 600.03e6 * 1e6),
    ({1.62: 600.03e6, 1.80: 600.06e6, 1.98: 600e6}, 0.06e6 / 0.18 / 600.03e6 * 1e6),
    ({1.98: 600.03e6, 1.62: 600e6, 1.80: 600.06e6}, 0.06e6 / 0.18 / 600.03e6 * 1e6),
])
def test_pushing_takes_steepest_segment(readings, expected):
    assert measure.pushing(readings) == pytest.approx(expected, rel=1e-9)


def test_pushing_is_positive_for_falling_frequency():
    assert measure.pushing({1.62: 600.1e6, 1.98: 600e6}) == pytest.approx(0.1e6 / 0.36 / 600.05e6 * 1e6)


def test_pushing_refuses_too_few_points():
    with pytest.raises(MeasurementError):
        measure.pushing({1.8: 600e6})


@pytest.mark.parametrize("frequencies", [[606.1e6, 606.4e6, 606.2e6], [606.4e6, 606.2e6, 606.1e6]])
def test_span_in_any_order(frequencies):
    assert measure.span(frequencies, 606e6) == pytest.approx(0.3e6 / 606e6 * 1e6)


def test_span_refuses_one_frequency():
    with pytest.raises(MeasurementError):
        measure.span([606e6], 606e6)


# CLOCK GAPS
def stopped_clock(stop_at, restart_at, cycles=60):
    t, v = pulse_train(0.3, cycles)
    stopped = (t > stop_at) & (t < restart_at)
    return t, np.where(stopped, 0.0, v)


def test_clock_gaps_of_steady_clock():
    t, v = pulse_train(0.3, 40)
    reading = measure.clock_gaps(t, v, 0.9, 2.1 * PERIOD, 30.1 * PERIOD)
    assert reading.shortest_pulse == pytest.approx(0.3 * PERIOD, rel=1e-3)
    assert reading.longest_gap == pytest.approx(0.7 * PERIOD, rel=1e-3)


def test_clock_gaps_reads_a_dropout():
    t, v = stopped_clock(10.5 * PERIOD, 20.5 * PERIOD)
    reading = measure.clock_gaps(t, v, 0.9, 2.1 * PERIOD, 50.1 * PERIOD)
    # the last pulse falls at 10.3 periods and the next rises at 21
    assert reading.longest_gap == pytest.approx(10.7 * PERIOD, rel=1e-3)
    assert reading.shortest_pulse == pytest.approx(0.3 * PERIOD, rel=1e-3)


def test_clock_gaps_reads_a_cut_pulse():
    t, v = stopped_clock(10.1 * PERIOD, 20.5 * PERIOD)
    reading = measure.clock_gaps(t, v, 0.9, 2.1 * PERIOD, 50.1 * PERIOD)
    # the pulse rises half its 20 ps edge after the period starts and is cut at 10.1 periods
    assert reading.shortest_pulse == pytest.approx(0.1 * PERIOD - 10e-12, rel=1e-2)


def test_clock_gaps_counts_a_stopped_tail():
    t, v = stopped_clock(10.5 * PERIOD, 100 * PERIOD)
    reading = measure.clock_gaps(t, v, 0.9, 2.1 * PERIOD, 50.1 * PERIOD)
    assert reading.longest_gap == pytest.approx(39.8 * PERIOD, rel=1e-3)


def test_clock_gaps_without_a_whole_pulse_raises():
    t, v = stopped_clock(2 * PERIOD, 100 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.clock_gaps(t, v, 0.9, 2.1 * PERIOD, 50.1 * PERIOD)


def test_clock_gaps_refuses_window_outside_sweep():
    t, v = pulse_train(0.3, 10)
    with pytest.raises(MeasurementError):
        measure.clock_gaps(t, v, 0.9, 2 * PERIOD, 20 * PERIOD)

