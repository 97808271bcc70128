import math
from pathlib import Path

import pytest

from crossings import tables

ROOT = Path(__file__).resolve().parents[1]

CONFIG = """\
kind = "models"
kit = "sky130"

[[corner]]
name = "hot"
process = "tt"
vdd = 1.62
temp = 125
res = "high"
cap = "low"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = -40
"""

SIM_LOG = "loop hot: gain_econ=1.5\nNot a sign-off. Schematic of clock_buffer, osc_core; runs in x/spec\n"


def write_run(runs, bench, corner, log, text):
    folder = runs / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    return folder


@pytest.fixture
def project(tmp_path):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "sim.log").write_text(SIM_LOG)
    return tmp_path


# LOG READING
def test_read_figures_in_printed_order(tmp_path):
    write_run(tmp_path, "block_tail_mirror", "hot", "run.log",
              "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
              "m_itail             =  4.669012e+00\n"
              "itail_full_ma = 4.66901\n"
              "itail_full_ma = 4.5\n"
              "tstart_us failed\n"
              "cin_ff = nan\n")
    figures = tables.read_figures(tmp_path / "spec" / "block_tail_mirror" / "hot")
    assert figures["itail_full_ma"] == [4.66901, 4.5]
    assert math.isnan(figures["tstart_us"][0])
    assert math.isnan(figures["cin_ff"][0])
    assert "m_itail" not in figures
    assert "Doing" not in figures


def test_read_figures_joins_deck_and_post_logs(tmp_path):
    folder = write_run(tmp_path, "loop", "hot", "run.log", "drain_dc_econ_v = 1.39\n")
    (folder / "post.log").write_text("gain_econ = 0.93\n")
    figures = tables.read_figures(folder)
    assert figures == {"drain_dc_econ_v": [1.39], "gain_econ": [0.93]}


def test_read_figures_needs_a_log(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_figures(tmp_path)


def test_cell_range_in_both_orders():
    assert tables.cell([1.25, 2.5]) == "1.25 to 2.5"
    assert tables.cell([2.5, 1.25]) == "1.25 to 2.5"
    assert tables.cell([-7.0, -6.5]) == "-7 to -6.5"


def test_cell_single_missing_and_failed():
    assert tables.cell([4.66901, 4.66901]) == "4.669"
    assert tables.cell([]) == "missing"
    assert tables.cell([4.6, math.nan]) == "failed"


# RUN LABEL
def test_netlist_from_sim_log(project):
    assert tables.netlist(project / "sim.log") == "schematic"


@pytest.mark.parametrize("text, kind", [
    ("Not a sign-off. Configured netlists; runs in x/spec\n", "extracted core"),
    ("Not a sign-off. Schematic of clock_buffer; runs in x/spec\n",
     "extracted core, with the clock_buffer as schematic"),
])
def test_netlist_of_the_drawn_core(tmp_path, text, kind):
    log = tmp_path / "sim.log"
    log.write_text(text)
    assert tables.netlist(log) == kind


@pytest.mark.parametrize("text", [
    "loop hot: gain_econ=1.5\n",
    "Not a sign-off. Extracted osc_core; runs in x/spec\n",
])
def test_netlist_refuses_unknown_or_other(tmp_path, text):
    log = tmp_path / "sim.log"
    log.write_text(text)
    with pytest.raises(tables.TableError):
        tables.netlist(log)


# WHOLE NOTE
def test_tables_mark_gaps_and_values(project):
    runs = project / "runs"
    write_run(runs, "block_clock_buffer", "hot", "run.log",
              "duty_large_pct = 50.6\nduty_small_pct = 50.5\ndelay_ps = 289\nidd_ma = 0.58\ncin_ff = 16.5\n")
    write_run(runs, "block_clock_buffer", "cold", "run.log", "duty_large_pct = 49.0\n")
    folder = write_run(runs, "loop", "hot", "run.log", "drain_dc_econ_v = 1.39\n")
    (folder / "post.log").write_text(
        "gain_econ = 0.97\ngain_econ_least = 0.91\ngain_full = 1.54\ngain_full_least = 1.49\n"
        "main_offset_econ_code0_ppm = -1255\n"
        "main_offset_full_code0_ppm = -312\n"
        "econ code 0: no other zero-phase crossing from 100 MHz to 20 GHz\n")
    write_run(runs, "model_startup_codes", "hot", "command.log",
              "r_load_econ_code0_ohm = 167.2\nc_drain_econ_code0_pf = 2.98\nt90_econ_code0_us = 22.9\n"
              "r_load_econ_code7_ohm = 167.1\nc_drain_econ_code7_pf = 3.02\nt90_econ_code7_us = 35.4\n")
    text, gaps = tables.tables(runs, project / "crossings.toml", project / "sim.log",
                               "make crossings on commit abc1234")

    assert "Run: make crossings on commit abc1234. Every figure below is from the schematic." in text
    assert "     - 289\n" in text
    assert "     - 0.97\n" in text
    assert "     - none\n" in text
    assert "block_clock_buffer at cold: delay_ps missing" in gaps
    assert "block_cross_pair at hot: no run" in gaps
    assert "loop at cold: no run" in gaps
    assert not any("loop at hot" in gap for gap in gaps)
    assert "   * - hot\n     - 22.9\n     - 35.4\n     - 167.2\n     - 2.98\n     - 3.02\n" in text
    assert "model_startup_codes at cold: no run" in gaps


def test_main_fails_without_sim_log(project, capsys):
    code = tables.main([str(project / "runs"), str(project / "absent.log"), str(project / "out.rst"),
                        "--config", str(project / "crossings.toml")])
    assert code == 1
    assert "crossings:" in capsys.readouterr().err
    assert not (project / "out.rst").exists()


def test_main_fails_on_garbled_config(project):
    (project / "crossings.toml").write_text("[[corner]\nname = \n")
    code = tables.main([str(project / "runs"), str(project / "sim.log"), str(project / "out.rst"),
                        "--config", str(project / "crossings.toml")])
    assert code == 1
