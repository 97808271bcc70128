import sys
from pathlib import Path

import pytest

from bobreso.command import BenchError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import modes_table  # noqa: E402

RUNS = {
    "tt": {"model": {"i_tail_full_ma": 4.0, "i_tail_econ_ma": 2.4},
           "osc": {"idd_full_ma": 8.8, "idd_econ_ma": 5.5, "drain_swing_full_v": 1.21, "drain_swing_econ_v": 0.83},
           "noise": {"pn_100k_dbc": -149.67, "pn_100k_econ_dbc": -138.63, "flicker_corner_hz": 178080,
                     "flicker_corner_econ_hz": 105160, "pn_100k_white_dbc": -154.11, "pn_100k_white_econ_dbc": -141.75,
                     "loaded_q": 650.35, "loaded_q_econ": 255.61}},
    "ss_cold": {"model": {"i_tail_full_ma": 3.4, "i_tail_econ_ma": 2.04},
                "osc": {"idd_full_ma": 7.0, "idd_econ_ma": 4.9, "drain_swing_full_v": 1.1, "drain_swing_econ_v": 0.7},
                "noise": {"pn_100k_dbc": -147.79, "pn_100k_econ_dbc": -133.87, "flicker_corner_hz": 177910,
                          "flicker_corner_econ_hz": 112050, "pn_100k_white_dbc": -152.23,
                          "pn_100k_white_econ_dbc": -137.13, "loaded_q": 467.43, "loaded_q_econ": 151.53}},
}
LOGS = {"model": "command.log", "osc": "post.log", "noise": "command.log"}


def write_runs(run, runs=RUNS):
    # every figure of a bench and corner in one log, as the benches print them
    for corner, benches in runs.items():
        for bench, values in benches.items():
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / LOGS[bench]).write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_table_of_both_modes(tmp_path):
    write_runs(tmp_path)
    lines = modes_table.tables(tmp_path, "a test run", ("tt", "ss_cold")).splitlines()
    assert lines[0] == "Figures from a test run."
    assert lines[2].startswith("| Corner | Core current a side, full (mA) | Core current a side, economy (mA) | "
                               "Core current a side, economy over full |")
    assert lines[4] == "| tt | 4.00 | 2.40 | 0.60 | 8.80 | 5.50 | 0.62 | 1.210 | 0.830 | -149.7 | -138.6 |"
    assert lines[5] == "| ss_cold | 3.40 | 2.04 | 0.60 | 7.00 | 4.90 | 0.70 | 1.100 | 0.700 | -147.8 | -133.9 |"
    assert lines[7] == ("At tt the economy mode takes 0.60 of the full-mode core current and 0.62 of the full-mode "
                        "supply current. For that it gives up 11.0 dB of phase noise at 100 kHz and 31% of the drain "
                        "swing.")
    assert lines[11] == ("| Corner | Flicker corner, full (kHz) | Flicker corner, economy (kHz) | White floor at 100 kHz, "
                         "full (dBc/Hz) | White floor at 100 kHz, economy (dBc/Hz) | Loaded Q, full | Loaded Q, economy |")
    assert lines[13] == "| tt | 178 | 105 | -154.1 | -141.8 | 650 | 256 |"
    assert lines[14] == "| ss_cold | 178 | 112 | -152.2 | -137.1 | 467 | 152 |"


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path)
    with pytest.raises(ValueError, match="no model run at ss_hot"):
        modes_table.tables(tmp_path, "a test run")


def test_missing_figure_fails(tmp_path):
    runs = {"tt": dict(RUNS["tt"], noise={"pn_100k_dbc": -149.67})}
    write_runs(tmp_path, runs)
    with pytest.raises(BenchError, match="pn_100k_econ_dbc"):
        modes_table.tables(tmp_path, "a test run", ("tt",))


@pytest.mark.parametrize("currents", [(0.0, 2.4), (4.0, -2.4)])
def test_current_that_is_not_positive_fails(tmp_path, currents):
    runs = {"tt": dict(RUNS["tt"], model={"i_tail_full_ma": currents[0], "i_tail_econ_ma": currents[1]})}
    write_runs(tmp_path, runs)
    with pytest.raises(ValueError, match="positive"):
        modes_table.tables(tmp_path, "a test run", ("tt",))


def test_replace_between_the_mode_markers():
    document = f"head\n{modes_table.BEGIN}\nold\n{modes_table.END}\ntail\n"
    assert modes_table.replace(document, "new", modes_table.BEGIN, modes_table.END) == \
        f"head\n{modes_table.BEGIN}\nnew\n{modes_table.END}\ntail\n"
