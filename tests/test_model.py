import math
from pathlib import Path

import numpy as np
import pytest

from bobreso import command, model, network, post, rawfile
from bobreso.measure import MeasurementError

OMEGA = 2 * math.pi * 606.43e6


def pad_impedance(omega, series, conductance, capacitance):
    return 1 / (1j * omega * series) + 1 / (conductance + 1j * omega * capacitance)


# ECHOED VALUES
def test_echoed_reads_named_values():
    text = "noise line\ngm_econ = 0.0426874\n  i_tail_econ = 2.28638e-03  \nother = 1\n"
    assert model.echoed(text, ["gm_econ", "i_tail_econ"]) == {"gm_econ": 0.0426874, "i_tail_econ": 2.28638e-3}


@pytest.mark.parametrize("text", ["gm_econ = \n", "gm_econ = nan\n", "gm_econ = 1e999\n", "gm = 1\n", ""])
def test_echoed_refuses_missing_or_garbled(text):
    with pytest.raises(model.BenchError):
        model.echoed(text, ["gm_econ"])


# SOURCE NETWORK
@pytest.mark.parametrize("series, conductance, capacitance", [
    (1.82e-12, 50e-3, 1.32e-12), (1.75e-12, 94e-3, 2.1e-12), (1.6e-12, 20e-3, 0.4e-12)])
def test_source_network_known_answer(series, conductance, capacitance):
    omegas = (OMEGA, 2 * OMEGA)
    readings = [pad_impedance(omega, series, conductance, capacitance) for omega in omegas]
    found = model.source_network(*readings, *omegas)
    assert found == pytest.approx((conductance, capacitance, series), rel=1e-9)


def test_source_network_needs_the_frequencies_in_order():
    omegas = (OMEGA, 2 * OMEGA)
    readings = [pad_impedance(omega, 1.8e-12, 50e-3, 1.3e-12) for omega in omegas]
    with pytest.raises(MeasurementError):
        model.source_network(readings[1], readings[0], *omegas)


@pytest.mark.parametrize("first, second", [(-20 - 146j, 19 - 75j), (20 - 146j, -19 - 75j), (20 - 146j, 20 - 75j)])
def test_source_network_refuses_other_networks(first, second):
    with pytest.raises(MeasurementError):
        model.source_network(first, second, OMEGA, 2 * OMEGA)


# DRAIN LOAD
def test_drain_load_known_answer():
    load, capacitance = 139.8, 2.31e-12
    y_transistor = 1 / load + 1j * OMEGA * capacitance
    y_model = 1 / 100 + 1j * OMEGA * 0.1e-12
    assert model.drain_load(100, 0.1e-12, y_transistor, y_model, OMEGA) == pytest.approx((load, capacitance))


def test_drain_load_in_both_orders():
    small = 1 / 60 + 1j * OMEGA * 2.4e-12
    large = 1 / 140 + 1j * OMEGA * 2.3e-12
    assert model.drain_load(140, 2.3e-12, small, large, OMEGA) == pytest.approx((60, 2.4e-12))
    assert model.drain_load(60, 2.4e-12, large, small, OMEGA) == pytest.approx((140, 2.3e-12))


@pytest.mark.parametrize("y_transistor", [-1 / 50 + 1j * OMEGA * 2e-12, 1 / 50 - 1j * OMEGA * 2e-12])
def test_drain_load_refuses_negative_elements(y_transistor):
    with pytest.raises(MeasurementError):
        model.drain_load(100, 0, y_transistor, 1 / 100, OMEGA)


# START-UP
def logistic(t, amplitude, middle, time_constant, floor=1e-9):
    return floor + amplitude / (1 + np.exp(-(t - middle) / time_constant))


def test_motional_amplitude_is_flat_over_a_cycle():
    t = np.linspace(0, 5e-9, 2001)
    current = 3e-3 * np.cos(OMEGA * t)
    voltage = 3e-3 / (OMEGA * network.CM) * np.sin(OMEGA * t)
    assert model.motional_amplitude(current, voltage, OMEGA) == pytest.approx(np.full(t.size, 3e-3))


@pytest.mark.parametrize("middle, time_constant", [(4e-6, 0.4e-6), (9e-6, 1.1e-6)])
def test_rise_time_known_answer(middle, time_constant):
    t = np.linspace(0, 24e-6, 240001)
    amplitude = logistic(t, 5e-3, middle, time_constant)
    expected = middle + time_constant * math.log(9) - post.KICK_TIME
    assert model.rise_time(t, amplitude, post.KICK_TIME) == pytest.approx(expected, rel=1e-3)


def test_rise_time_none_without_a_start():
    t = np.linspace(0, 24e-6, 24001)
    amplitude = 1e-6 * np.exp(-t / 3e-6)
    assert model.rise_time(t, amplitude, post.KICK_TIME) is None


def test_rise_time_none_while_still_growing():
    t = np.linspace(0, 24e-6, 24001)
    amplitude = logistic(t, 5e-3, 23e-6, 1e-6)
    assert model.rise_time(t, amplitude, post.KICK_TIME) is None


@pytest.mark.parametrize("bad", ["nan", "short", "backwards"])
def test_rise_time_refuses_garbled_runs(bad):
    t = np.linspace(0, 24e-6, 24001)
    amplitude = logistic(t, 5e-3, 4e-6, 0.4e-6)
    if bad == "nan":
        amplitude[100] = np.nan
    elif bad == "short":
        t, amplitude = t[:1000], amplitude[:1000]
    else:
        t = t[::-1]
    with pytest.raises(MeasurementError):
        model.rise_time(t, amplitude, post.KICK_TIME)


# FREQUENCY DELTA
def test_frequency_delta_in_both_orders():
    assert model.frequency_delta(606.0e6, 606.1e6) == pytest.approx(165.0, rel=1e-3)
    assert model.frequency_delta(606.1e6, 606.0e6) == pytest.approx(165.0, rel=1e-3)


def test_frequency_delta_refuses_a_missing_frequency():
    with pytest.raises(MeasurementError):
        model.frequency_delta(0.0, 606e6)


# PAD SHUNT
def test_pad_shunt_known_answer():
    shunt = 1j * OMEGA * 20e-15
    network = pad_impedance(OMEGA, 1.8e-12, 50e-3, 1.3e-12)
    assert model.pad_shunt(1 / (1 / network + shunt), 50e-3, 1.3e-12, 1.8e-12, OMEGA) == pytest.approx(shunt)


# GROWTH OVER THE FIRST 580 NS
GROWTH_FREQUENCY = 606.43e6


def kicked_model(rate, stop=model.GROWTH_SPAN, pedestal=3e-6):
    t = np.arange(0, stop, 20e-12)
    since = np.clip(t - post.KICK_TIME, 0, None)
    swing = 1e-4 * np.exp(rate * since) * np.sin(2 * np.pi * GROWTH_FREQUENCY * since)
    drains = np.where(t > post.KICK_TIME, pedestal + swing, 0.0)
    vectors = {"time": t, "v(dp)": 1.2 + drains / 2, "v(dn)": 1.2 - drains / 2}
    return rawfile.Plot("model", "Transient Analysis", False, vectors)


@pytest.mark.parametrize("rate", [2e6, -1e6])
def test_early_growth_known_answer(rate):
    expected = math.exp(rate * 260 / GROWTH_FREQUENCY)
    assert model.early_growth(kicked_model(rate)) == pytest.approx(expected, rel=5e-3)


def test_early_growth_needs_three_hundred_cycles():
    with pytest.raises(MeasurementError):
        model.early_growth(kicked_model(2e6, stop=400e-9))


def test_early_growth_needs_both_drains():
    plot = kicked_model(2e6)
    del plot.vectors["v(dn)"]
    with pytest.raises(rawfile.RawFileError):
        model.early_growth(plot)


def test_growth_without_a_run_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        model.growth(tmp_path)


# STEP OF THE OSCILLATOR DECKS
def test_kicked_deck_takes_the_bench_step_or_the_run_step(tmp_path, monkeypatch):
    root = Path(__file__).resolve().parent.parent
    monkeypatch.delenv("SIGNOFF_MAX_STEP", raising=False)
    deck = command.kicked_deck("model_transistors.sp", tmp_path / "own.sp", "h.spice", "n.spice", root, "20e-12")
    assert ".param max_step=20e-12\n" in deck.read_text()

    monkeypatch.setenv("SIGNOFF_MAX_STEP", "5e-12")
    deck = command.kicked_deck("model_transistors.sp", tmp_path / "run.sp", "h.spice", "n.spice", root, "20e-12")
    assert ".param max_step=5e-12\n" in deck.read_text()
    assert ".param max_step=20e-12" not in deck.read_text()


def test_startup_deck_takes_the_bench_step_or_the_run_step(tmp_path, monkeypatch):
    values = {mode: {name: 1.0 for name in model.MODEL_PARAMETERS} for mode in model.MODES}
    monkeypatch.delenv("SIGNOFF_MAX_STEP", raising=False)
    assert f"0 {model.STARTUP_STEP}\n" in model.startup_deck(tmp_path, tmp_path, 1.8, values).read_text()

    monkeypatch.setenv("SIGNOFF_MAX_STEP", "5e-12")
    text = model.startup_deck(tmp_path, tmp_path, 1.8, values).read_text()
    assert "tran 0.1n 3.2e-05 0 5e-12\n" in text


# C_L CODE OF THE PROBES
@pytest.mark.parametrize("code, pins", [(0, "0 0 0"), (1, "0 0 vdd"), (4, "vdd 0 0"), (6, "vdd vdd 0"), (7, "vdd vdd vdd")])
def test_code_pins_give_cl2_first(code, pins):
    assert model.code_pins(code) == pins


@pytest.mark.parametrize("code", [-1, 8, 2.5])
def test_code_pins_refuse_other_codes(code):
    with pytest.raises(model.BenchError):
        model.code_pins(code)


# START-UP TIME FROM THE MODEL'S RUN
def write_startup(folder, amplitude, stop):
    from test_post import write_raw

    t = np.linspace(0, stop, 4001)
    omega = 2 * math.pi * post.computed_resonance()
    values = amplitude(t)
    vectors = {"i(l.xfbar.xfbar.lm)": values * np.cos(omega * t),
               "v(xfbar.xfbar.motional_1)": values / (omega * network.CM) * np.sin(omega * t),
               "v(xfbar.xfbar.motional_2)": np.zeros(t.size)}
    write_raw(folder / "model_startup.raw", t, vectors, "Transient Analysis")


@pytest.mark.parametrize("middle", [9e-6, 21e-6])
def test_startup_time_known_answer(tmp_path, middle):
    write_startup(tmp_path, lambda t: logistic(t, 5e-3, middle, 0.8e-6), 40e-6)
    expected = middle + 0.8e-6 * math.log(9) - post.KICK_TIME
    assert model.startup_time(tmp_path, 40e-6) == pytest.approx(expected, rel=2e-3)


def test_startup_time_is_the_run_length_without_a_start(tmp_path):
    write_startup(tmp_path, lambda t: 1e-6 * np.exp(-t / 3e-6), 40e-6)
    assert model.startup_time(tmp_path, 40e-6) == 40e-6


def test_startup_time_without_a_run_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        model.startup_time(tmp_path, 40e-6)
