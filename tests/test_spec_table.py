import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import spec_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model frequency against the transistors, full mode | at most 200 | 43.632 | ppm | tt | 43.632 | 43.632 | met on the schematic |
| highest broken-loop gain at any other zero-phase crossing, both modes, every C_L code | at most -6 | -6.4875 | dB | ss_cold | -7.944 | -6.4875 | met |
| supply current at 1.8 V, 27 C, full mode | at most 13 | 11.646 | mA | tt | 11.646 | 11.646 | met on the schematic |
"""


def test_table_names_each_source():
    lines = spec_table.table(TABLE).splitlines()
    assert len(lines) == 5
    assert "| model and transistors, extracted core and buffer | met on the schematic |" in lines[2]
    assert "| ss_cold | extracted core | met |" in lines[3]
    assert "| tt | extracted core and buffer | met on the schematic |" in lines[4]


@pytest.mark.parametrize("garbled", ["", "| Row | Worst |\n|---|---|\n| a | 1 |\n", TABLE.replace("| tt | 43.632", "| tt")])
def test_table_refuses_garbled_input(garbled):
    with pytest.raises(ValueError):
        spec_table.table(garbled)


def test_replace_between_markers():
    document = f"head\n{spec_table.BEGIN}\nold\n{spec_table.END}\ntail\n"
    assert spec_table.replace(document, "new") == f"head\n{spec_table.BEGIN}\nnew\n{spec_table.END}\ntail\n"
    with pytest.raises(ValueError):
        spec_table.replace("head\ntail\n", "new")
