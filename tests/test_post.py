import math

import numpy as np
import pytest

from bobreso import post, rawfile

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


def test_settled_frequency_of_settled_oscillation(capsys):
    t, v = envelope_sine(lambda t: 1 - 0.2 * np.exp(-t / 0.1e-6))
    reading = post.settled_frequency(t, v, "full")
    assert reading.frequency == pytest.approx(FREQUENCY, rel=1e-6)
    assert "growth_full" in capsys.readouterr().out


@pytest.mark.parametrize("envelope", [
    lambda t: np.exp(-t / 2e-6),                  # dying from a set amplitude
    lambda t: np.exp(t / 0.5e-6),                 # still growing through the window
])
def test_settled_frequency_refuses_unsettled(envelope, capsys):
    t, v = envelope_sine(envelope)
    assert post.settled_frequency(t, v, "econ") is None
    assert "no frequency" in capsys.readouterr().out


def plot_of(vectors):
    plot = rawfile.Plot("bench", "Transient Analysis", False)
    plot.vectors.update(vectors)
    return plot


def test_tail_margin_takes_least_device():
    t = np.linspace(0, 1.1e-6, 1101)
    tail = "xfull.xdut.xcore.xtail"
    vectors = {"time": t, "v(xfull.xdut.xcore.source_p)": np.full_like(t, 0.5)}
    for segment, drain in (("a", 0.20), ("b", 0.25)):
        vectors[f"v({tail}.x{segment}_p)"] = np.full_like(t, drain)
        vectors[f"v(@m.{tail}.xm{segment}_p.msky130_fd_pr__nfet_01v8[vdsat])"] = np.full_like(t, 0.1)
        vectors[f"v(@m.{tail}.xmc{segment}_p.msky130_fd_pr__nfet_01v8[vdsat])"] = np.full_like(t, 0.15)
    # mirror a 0.10, mirror b 0.15, cascode a 0.15, cascode b 0.10, with a dip of 30 mV on one
    vectors[f"v({tail}.xb_p)"] = np.where(t > 0.9e-6, 0.28, 0.25)
    assert post.tail_margin(plot_of(vectors), t) == pytest.approx(0.07)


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
