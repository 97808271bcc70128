import math

import numpy as np
import pytest

from bobreso import startup_bias
from bobreso.measure import MeasurementError
from bobreso.rawfile import Plot, RawFileError

TAU = 0.2e-6
STOP = 5e-6


def rise(t, final, tau=TAU):
    return final * (1 - np.exp(-t / tau))


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


# SETTLED CURRENT
def test_settled_is_mean_of_last_tenth():
    t = np.concatenate([np.linspace(0, 0.9, 10, endpoint=False), np.linspace(0.9, 1, 101)])
    current = np.where(t < 0.9, 5.0, 1.0 + (t - 0.9) * 10)
    assert startup_bias.settled(t, current) == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("share", [0, -0.1, 1.5])
def test_settled_refuses_bad_share(share):
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        startup_bias.settled(t, t, share)


def test_settled_needs_two_samples_at_the_end():
    t = np.array([0.0, 0.5, 1.0])
    with pytest.raises(MeasurementError):
        startup_bias.settled(t, t)


# START TIME
def test_start_time_of_exponential_rise():
    t = np.linspace(0, STOP, 50001)
    expected = TAU * math.log(20)
    assert startup_bias.start_time(t, rise(t, 20e-6), 20e-6) == pytest.approx(expected, rel=1e-4)


def test_start_time_takes_last_entry_after_a_dip():
    t = np.linspace(0, 10, 1001)
    current = np.clip(t, 0, 1) - 0.2 * ((t > 4) & (t < 6))
    assert startup_bias.start_time(t, current, 1.0) == pytest.approx(6.0, abs=0.011)


def test_start_time_of_current_ending_low_is_none():
    t = np.linspace(0, 10, 101)
    current = np.minimum(t, 1) - 0.1 * (t > 9.5)
    assert startup_bias.start_time(t, current, 1.0) is None


@pytest.mark.parametrize("final", [0.0, -1e-6])
def test_start_time_refuses_final_that_is_not_positive(final):
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        startup_bias.start_time(t, t, final)


def test_start_time_refuses_current_already_settled():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        startup_bias.start_time(t, np.ones_like(t), 1.0)


def test_start_time_refuses_nan():
    t = np.linspace(0, 1, 11)
    current = t.copy()
    current[3] = np.nan
    with pytest.raises(MeasurementError):
        startup_bias.start_time(t, current, 1.0)


def test_largest_magnitude_of_negative_current():
    t = np.linspace(0, 1, 11)
    assert startup_bias.largest_magnitude(t, -3e-6 * t + 1e-6 * t ** 2) == pytest.approx(2e-6)


# FIGURES OF THE BENCH
def instance_vectors(name, reference, tail):
    return {f"i(v.{name}.vreference)": np.asarray(reference, dtype=float),
            f"i(v.{name}.vtail_p)": np.asarray(tail, dtype=float) / 2,
            f"i(v.{name}.vtail_n)": np.asarray(tail, dtype=float) / 2}


def plots(full=(20e-6, 10e-3), econ=(24e-6, 5e-3), open_point=(1e-9, 2e-9), open_peak=(-1e-6, 3e-8),
          taus=(TAU, 2 * TAU), dead_econ_ramp=False, core=7e-6, dead_core_ramp=False):
    vectors = {startup_bias.CORE: np.asarray([core])}
    for name, point in (("xfull", full), ("xecon", econ), ("xfull_open", open_point), ("xecon_open", open_point)):
        vectors.update(instance_vectors(name, [point[0]], [point[1]]))
    operating = Plot("bias", "Operating Point", False, vectors)

    ramps = {}
    for ramp, stop in (("fast", STOP), ("slow", 40 * STOP)):
        t = np.linspace(0, stop, 4001)
        scale = stop / STOP
        vectors = {"time": t, startup_bias.CORE: rise(t, 0.0 if dead_core_ramp else core, taus[0] * scale)}
        vectors.update(instance_vectors("xfull", rise(t, full[0], taus[0] * scale), rise(t, full[1], taus[1] * scale)))
        econ_final = (0.0, 0.0) if dead_econ_ramp else econ
        vectors.update(instance_vectors("xecon", rise(t, econ_final[0], taus[0] * scale),
                                        rise(t, econ_final[1], taus[1] * scale)))
        pulse = np.exp(-((t - stop / 5) / (stop / 50)) ** 2)
        for name in ("xfull_open", "xecon_open"):
            vectors.update(instance_vectors(name, open_peak[0] * pulse, open_peak[1] * pulse))
        ramps[ramp] = Plot("bias", "Transient Analysis", False, vectors)
    return operating, ramps


def test_figures_of_clean_start(capsys):
    startup_bias.figures(*plots())
    printed = figures(capsys.readouterr().out)
    assert printed["iref_op_full_ua"] == pytest.approx(20)
    assert printed["itail_op_econ_ma"] == pytest.approx(5)
    assert printed["settled_ref_fast_full"] == pytest.approx(1, abs=1e-4)
    assert printed["settled_fast_econ"] == pytest.approx(1, abs=1e-4)
    # the tail rises with twice the time constant, so it sets the start time of each ramp
    assert printed["tstart_ref_fast_full_us"] == pytest.approx(TAU * math.log(20) * 1e6, rel=1e-3)
    assert printed["tstart_fast_us"] == pytest.approx(2 * TAU * math.log(20) * 1e6, rel=1e-3)
    assert printed["tstart_slow_us"] == pytest.approx(40 * 2 * TAU * math.log(20) * 1e6, rel=1e-3)
    assert printed["open_ref_ua"] == pytest.approx(1, rel=1e-3)
    assert printed["open_tail_ua"] == pytest.approx(0.03, rel=1e-3)


@pytest.mark.parametrize("open_point, open_peak, reference, tail", [
    ((-5e-6, 2e-9), (1e-6, 3e-8), 5, 0.03),
    ((1e-9, -4e-6), (-1e-6, 3e-8), 1, 4),
])
def test_open_figures_take_the_larger_of_point_and_runs(open_point, open_peak, reference, tail, capsys):
    startup_bias.figures(*plots(open_point=open_point, open_peak=open_peak))
    printed = figures(capsys.readouterr().out)
    assert printed["open_ref_ua"] == pytest.approx(reference, rel=1e-3)
    assert printed["open_tail_ua"] == pytest.approx(tail, rel=1e-3)


@pytest.mark.parametrize("taus, latest", [((TAU, 3 * TAU), 3 * TAU), ((2.5 * TAU, TAU), 2.5 * TAU)])
def test_start_time_is_the_later_current_in_both_orders(taus, latest, capsys):
    startup_bias.figures(*plots(taus=taus))
    printed = figures(capsys.readouterr().out)
    # the slower rise has not quite reached its asymptote at the end of the run
    assert printed["tstart_fast_us"] == pytest.approx(latest * math.log(20) * 1e6, rel=5e-3)


def test_dead_operating_point_leaves_its_rows_without_figures(capsys):
    startup_bias.figures(*plots(econ=(1e-11, 2e-9), dead_econ_ramp=True))
    text = capsys.readouterr().out
    printed = figures(text)
    assert "econ mode carries" in text
    assert "settled_fast_econ" not in printed and "settled_slow_econ" not in printed
    assert "tstart_fast_us" not in printed and "tstart_slow_us" not in printed
    assert printed["settled_fast_full"] == pytest.approx(1, abs=1e-4)


def test_ramp_that_rests_at_zero_fails_its_figures(capsys):
    startup_bias.figures(*plots(dead_econ_ramp=True))
    text = capsys.readouterr().out
    printed = figures(text)
    assert printed["settled_fast_econ"] == pytest.approx(0, abs=1e-9)
    assert "has not started" in text
    assert printed["tstart_fast_us"] == pytest.approx(STOP * 1e6)


def test_missing_vector_fails():
    operating, ramps = plots()
    del ramps["slow"].vectors["i(v.xecon_open.vtail_n)"]
    with pytest.raises(RawFileError):
        startup_bias.figures(operating, ramps)


def test_core_figures_of_clean_start(capsys):
    startup_bias.figures(*plots(core=6e-6))
    printed = figures(capsys.readouterr().out)
    assert printed["icore_op_econ_ua"] == pytest.approx(6)
    assert printed["settled_core_fast"] == pytest.approx(1, abs=1e-4)
    assert printed["tstart_core_slow_us"] == pytest.approx(40 * TAU * math.log(20) * 1e6, rel=1e-3)


def test_dead_core_leaves_its_rows_without_figures(capsys):
    startup_bias.figures(*plots(core=1e-9, dead_core_ramp=True))
    text = capsys.readouterr().out
    printed = figures(text)
    assert "PTAT core carries" in text
    assert "settled_core_fast" not in printed and "settled_core_slow" not in printed
    assert "tstart_fast_us" not in printed
    assert printed["settled_fast_econ"] == pytest.approx(1, abs=1e-4)


def test_core_that_rests_at_zero_fails_its_figures(capsys):
    startup_bias.figures(*plots(dead_core_ramp=True))
    text = capsys.readouterr().out
    printed = figures(text)
    assert printed["settled_core_slow"] == pytest.approx(0, abs=1e-9)
    assert "PTAT core has not started" in text
    assert printed["tstart_core_fast_us"] == pytest.approx(STOP * 1e6)
