import math

import numpy as np
import pytest

from bobreso import measure, post, rawfile

FREQUENCY = 606e6
STEP = 5e-12


def envelope_sine(envelope):
    t = np.arange(0, 1.1e-6, STEP)
    return t, envelope(t) * np.sin(2 * np.pi * FREQUENCY * t)


def test_window_mean_of_ramp():
    t = np.linspace(0, 1e-6, 1001)
    expected = (post.WINDOW_START + 1e-6) / 2
    assert post.window_mean(t, t) == pytest.approx(expected, rel=1e-3)


def test_window_mean_needs_window():
    t = np.linspace(0, post.WINDOW_START / 2, 11)
    with pytest.raises(post.PostError):
        post.window_mean(t, t)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_settled_frequency_of_settled_oscillation(capsys):
    t, v = envelope_sine(lambda t: 1 - 0.05 * np.exp(-t / 20e-9))
    reading = post.settled_frequency(t, v, v, "full")
    assert reading.frequency == pytest.approx(FREQUENCY, rel=1e-6)
    assert "growth_full" in capsys.readouterr().out


def test_settled_frequency_reads_growth_on_current_and_flatness_on_drains(capsys):
    # Up to 30 ns the drains run 2% high, while the current is 3% low
    t, drains = envelope_sine(lambda t: np.where(t < 30e-9, 1.02, 1.0))
    _, current = envelope_sine(lambda t: np.where(t < 30e-9, 0.97, 1.0))
    reading = post.settled_frequency(t, drains, current, "full")
    printed = figures(capsys.readouterr().out)
    assert reading is not None
    assert printed["growth_full"] == pytest.approx(1 / 0.97, rel=1e-3)
    assert abs(printed["flatness_full_pct"]) < 0.01


def test_settled_frequency_refuses_falling_current(capsys):
    t, drains = envelope_sine(lambda t: np.ones_like(t))
    _, current = envelope_sine(lambda t: 1 + 0.03 * np.exp(-t / 20e-9))
    assert post.settled_frequency(t, drains, current, "econ") is None
    assert figures(capsys.readouterr().out)["growth_econ"] < 1


def test_settled_frequency_refuses_drifting_drains(capsys):
    t, drains = envelope_sine(lambda t: 1 + 0.2 * t / 1e-6)
    _, current = envelope_sine(lambda t: np.ones_like(t))
    assert post.settled_frequency(t, drains, current, "full") is None
    assert figures(capsys.readouterr().out)["flatness_full_pct"] > 2


@pytest.mark.parametrize("envelope", [
    lambda t: np.exp(-t / 2e-6),                  # dying from a set amplitude
    lambda t: np.exp(t / 0.5e-6),                 # still growing through the window
])
def test_settled_frequency_refuses_unsettled(envelope, capsys):
    t, v = envelope_sine(envelope)
    assert post.settled_frequency(t, v, v, "econ") is None
    assert "no frequency" in capsys.readouterr().out


@pytest.mark.parametrize("start, expected", [(0.97, -3.0), (1.04, 4.0)])
def test_start_figure_against_end_of_window(start, expected, capsys):
    t, v = envelope_sine(lambda t: np.where(t < post.WINDOW_START, start, 1.0))
    post.start_figure(t, v, "full")
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "start_full_pct"
    assert float(value) == pytest.approx(expected, abs=0.05)


def test_start_figure_needs_whole_window(capsys):
    t, v = envelope_sine(lambda t: np.ones_like(t))
    inside = t < post.WINDOW_START + 100e-9
    with pytest.raises(measure.MeasurementError):
        post.start_figure(t[inside], v[inside], "full")


def plot_of(vectors):
    plot = rawfile.Plot("bench", "Transient Analysis", False)
    plot.vectors.update(vectors)
    return plot


def test_motional_current_of_instance():
    current = np.array([0.0, 1e-3, -1e-3])
    plot = plot_of({"i(l.xlow.xfbar.xfbar.lm)": current})
    assert post.motional_current(plot, "xlow") == pytest.approx(current)
    with pytest.raises(rawfile.RawFileError):
        post.motional_current(plot, "xhigh")


def test_main_refuses_missing_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["osc"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_refuses_garbled_raw(tmp_path, monkeypatch):
    (tmp_path / "duty.raw").write_text("Title: nothing\nPlotname: Transient Analysis\nFlags: real\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["duty"]) == 1


def test_main_refuses_unknown_bench():
    assert post.main(["nothing"]) == 2


def test_computed_resonance_is_network_value():
    assert post.computed_resonance() == pytest.approx(606.431e6, rel=2e-6)
    assert math.isclose(post.SERIES_CAP, 1.75e-12)


def test_least_code_gain_picks_the_least_either_way():
    rising = {code: 1.0 + 0.1 * code for code in post.CODES}
    falling = {code: 2.0 - 0.1 * code for code in post.CODES}
    assert post.least_code_gain(rising) == (pytest.approx(1.0), 0)
    assert post.least_code_gain(falling) == (pytest.approx(1.3), 7)


def test_least_code_gain_needs_every_code():
    gains = {code: 1.5 for code in post.CODES if code != 4}
    with pytest.raises(post.PostError, match="4"):
        post.least_code_gain(gains)


# BROKEN LOOP
def write_raw(path, sweep, vectors, analysis):
    """An ASCII raw file of one plot, complex for AC and real otherwise."""
    complex_values = analysis == "AC Analysis"
    names = ["frequency" if complex_values else "time", *vectors]
    lines = ["Title: bench", "Date: none", f"Plotname: {analysis}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {sweep.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    columns = [sweep, *vectors.values()]
    for point in range(sweep.size):
        if complex_values:
            values = [f"{float(column[point].real)!r},{float(column[point].imag)!r}" for column in columns]
        else:
            values = [repr(float(column[point])) for column in columns]
        lines.append(f" {point}\t" + "\n\t".join(values))
    path.write_text("\n".join(lines) + "\n")


def write_ac(path, frequency, vectors):
    write_raw(path, frequency.astype(complex), vectors, "AC Analysis")


def write_loop(folder, resonance, gain=1.2, q=900.0):
    for name, frequency in (("loop_fine", np.linspace(604.5e6, 608.5e6, 201)),
                            ("loop_wide", np.logspace(8, np.log10(20e9), 58))):
        transfer = gain / (1 + 1j * q * (frequency / resonance - resonance / frequency))
        vectors = {}
        for mode in post.MODES:
            for code in post.CODES:
                instance = f"x{mode}{code}"
                vectors[f"v({instance}.dn_a)"] = transfer / 2
                vectors[f"v({instance}.dp_a)"] = -transfer / 2
                vectors[f"v({instance}.gp_a)"] = np.full(frequency.size, 0.5 + 0j)
                vectors[f"v({instance}.gn_a)"] = np.full(frequency.size, -0.5 + 0j)
        write_ac(folder / f"{name}.raw", frequency, vectors)


def test_loop_reads_main_crossing_in_fine_sweep(tmp_path, capsys):
    write_loop(tmp_path, 606.0e6)
    post.loop(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["gain_econ"] == pytest.approx(1.44, rel=1e-6)
    assert printed["main_offset_full_code7_ppm"] == pytest.approx((606.0e6 / post.computed_resonance() - 1) * 1e6, abs=0.1)


@pytest.mark.parametrize("resonance", [603.0e6, 610.0e6])
def test_loop_refuses_main_crossing_outside_fine_sweep(tmp_path, resonance):
    write_loop(tmp_path, resonance)
    with pytest.raises(post.PostError):
        post.loop(tmp_path)


# MODE SWITCH
def write_transient(path, t, vectors):
    write_raw(path, t, vectors, "Transient Analysis")


def test_mode_switch_reads_each_dropout(tmp_path, monkeypatch, capsys):
    period = 2e-9
    t = np.linspace(0, 1600e-9, 32001)
    clock = np.where((t % period) < 0.5 * period, 1.8, 0.0)
    # the last pulse before each dropout falls at 401 and 1201 ns, and the next rises at 432 and 1208 ns
    clock[(t > 401e-9) & (t < 431.5e-9)] = 0.0
    clock[(t > 1201e-9) & (t < 1207.5e-9)] = 0.0
    write_transient(tmp_path / "mode_switch.raw", t, {"v(clk)": clock})
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.mode_switch(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["clk_gap_up_ns"] == pytest.approx(31, abs=0.1)
    assert printed["clk_gap_down_ns"] == pytest.approx(7, abs=0.1)
    assert printed["clk_pulse_up_ns"] == pytest.approx(1, abs=0.1)
