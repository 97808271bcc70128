import re
from pathlib import Path

import numpy as np
import pytest

from bobreso import network, transformer
from bobreso.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
IDEAL_CELL = ROOT / "tests" / "cases" / "series_cap_ideal.spice"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_default_prints_typical_figures(capsys):
    assert transformer.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["rs_ohm"] == pytest.approx(50.86, abs=0.01)
    assert printed["fs_hz"] == pytest.approx(606.431e6, abs=1e3)


def test_cs_option(capsys):
    assert transformer.main(["--cs", "3e-12"]) == 0
    printed = figures(capsys.readouterr().out)
    frequency, resistance = network.series_resonance(3e-12)
    assert printed["rs_ohm"] == pytest.approx(resistance, abs=1e-4)
    assert printed["fs_hz"] == pytest.approx(frequency, abs=0.1)


def test_sweep_table(capsys):
    assert transformer.main(["--sweep"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert [float(row[0]) for row in rows] == list(transformer.SWEEP_CS_PF)
    typical = rows[transformer.SWEEP_CS_PF.index(1.75)]
    assert float(typical[1]) == pytest.approx(50.858, abs=1e-3)
    assert float(typical[2]) == pytest.approx(606.4311, abs=1e-4)


def test_bad_cs_option_fails(capsys):
    assert transformer.main(["--cs=-1e-12"]) == 1
    assert "transformer:" in capsys.readouterr().err


# RESONANCE FROM A SWEEP
def test_resonance_from_sampled_network():
    frequency = np.linspace(603e6, 610e6, 20001)   # the sweep of benches/transformer.sp
    impedance = network.compound_impedance(frequency, 1.75e-12, 200e3)
    found_frequency, found_resistance = transformer.simulated_resonance(frequency, impedance)

    expected_frequency, expected_resistance = network.series_resonance(1.75e-12, 200e3)
    assert found_frequency == pytest.approx(expected_frequency, rel=1e-8)
    assert found_resistance == pytest.approx(expected_resistance, rel=1e-5)


def test_sweep_without_resonance_raises():
    frequency = np.linspace(590e6, 598e6, 101)
    impedance = network.compound_impedance(frequency, 1.75e-12)
    with pytest.raises(MeasurementError):
        transformer.simulated_resonance(frequency, impedance)


def test_sweep_with_two_resonances_raises():
    frequency = np.linspace(600e6, 610e6, 2001)
    impedance = np.concatenate([
        network.compound_impedance(frequency[:1000], 1.75e-12),
        network.compound_impedance(frequency[1000:] - 4e6, 1.75e-12),
    ])
    with pytest.raises(MeasurementError):
        transformer.simulated_resonance(frequency, impedance)


def test_sweep_with_nan_raises():
    frequency = np.linspace(603e6, 610e6, 701)
    impedance = network.compound_impedance(frequency, 1.75e-12)
    impedance[350] = np.nan
    with pytest.raises(MeasurementError):
        transformer.simulated_resonance(frequency, impedance)


# BENCH ON IDEAL PARTS
@pytest.fixture
def deck_resonator(monkeypatch):
    # The resonator deck types Lm and Cm to nine digits, so the test uses the same values
    monkeypatch.setattr(network, "LM", 530.51648e-9)
    monkeypatch.setattr(network, "CM", 132.629119e-15)


def test_bench_reads_ideal_cell(tmp_path, deck_resonator):
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    deck, raw = transformer.write_deck(tmp_path, header, IDEAL_CELL, ROOT / transformer.RESONATOR_FILE)
    transformer.run_ngspice(deck, tmp_path)
    cs, pad_shunt, frequency, resistance = transformer.read_run(raw)

    assert cs == pytest.approx(1.75e-12, rel=1e-6)
    assert pad_shunt == pytest.approx(200e3, rel=1e-6)
    expected_frequency, expected_resistance = network.series_resonance(1.75e-12, 200e3)
    assert frequency == pytest.approx(expected_frequency, rel=1e-7)
    assert resistance == pytest.approx(expected_resistance, rel=1e-4)


def test_bench_command_prints_figures(tmp_path, monkeypatch, capsys, deck_resonator):
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(transformer, "CELL_FILE", IDEAL_CELL)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert transformer.main(["bench"]) == 0
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"rs_error_pct", "fs_error_ppm", "cs_pf", "pad_kohm",
                            "rs_ohm", "fs_mhz", "fs_shift_ppm"}
    assert printed["cs_pf"] == pytest.approx(1.75, abs=1e-5)
    assert printed["pad_kohm"] == pytest.approx(200, abs=0.01)
    assert printed["rs_error_pct"] < 0.01
    assert printed["fs_error_ppm"] < 0.1

    # The pad shunt alone moves f_s' from the typical network value
    typical, _ = network.series_resonance(1.75e-12)
    shunted, _ = network.series_resonance(1.75e-12, 200e3)
    assert printed["fs_shift_ppm"] == pytest.approx((shunted / typical - 1) * 1e6, abs=0.05)


def test_bench_without_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transformer.main(["bench"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_fails_on_ngspice_error(tmp_path, monkeypatch, capsys):
    # No kit in the header, so the kit devices of series_cap are unknown
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert transformer.main(["bench"]) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "transformer.raw").exists()


def test_bench_fails_on_missing_include(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text('.include "/nonexistent/kit.spice"\n')
    deck, _ = transformer.write_deck(tmp_path, header, IDEAL_CELL, ROOT / transformer.RESONATOR_FILE)
    with pytest.raises(transformer.BenchError):
        transformer.run_ngspice(deck, tmp_path)


def test_bench_fails_without_raw_file(tmp_path):
    with pytest.raises(transformer.BenchError):
        transformer.read_run(tmp_path / "transformer.raw")
