import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import wiring  # noqa: E402

CORE = """\
.subckt osc_core vdd vss dp dn gp gn xa xb
C0 dp vss 100f
C1 gn vss 20f
C2 dp gp 3f
C3 gn dn 2f
C4 dn vss 110f
C5 gp vss 25f
C6 dp gn 7f $ **FLOATING
C7 xa vss 50f
C8 xb vss 60f
.ends
"""
BUFFER = """\
.subckt clock_buffer vdd vss inp inn clk
C0 inp vss 18f
C1 inn vss 17f
C2 inp inn 1f
C3 clk vss 30f
.ends
"""


def macro(dp_wire, dn_wire, coupling, xa_wire=4.0, xb_wire=6.0, clk_wire=0.5):
    # the core's and buffer's capacitors as the macro holds them, with gn in dp and gp in dn
    return f"""\
.subckt bobreso vdd vss xa xb clk
C0 dp vss 100f
C1 dp vss 20f
C2 dp dn 3f
C3 dp dn 2f
C4 dn vss 110f
C5 dn vss 25f
C7 xa vss 50f
C8 xb vss 60f
C9 dp vss 18f
C10 dn vss 17f
C11 dp dn 1f
C12 clk vss 30f
C13 dp vss {dp_wire}f
C14 dn vss {dn_wire}f
C15 dp dn {coupling}f
C16 xa vss {xa_wire}f
C17 xb vdd {xb_wire}f
C18 clk vss {clk_wire}f
.ends
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def run(folder, macro_text):
    return wiring.wiring(wiring.capacitors(write(folder, "macro.spice", macro_text)),
                         wiring.capacitors(write(folder, "core.spice", CORE)),
                         wiring.capacitors(write(folder, "buffer.spice", BUFFER)))


def test_wiring_is_what_the_macro_adds_beside_its_blocks(tmp_path):
    added, coupling = run(tmp_path, macro(5.0, 3.0, 4.0))
    assert added["dp"] == pytest.approx(9.0)
    assert added["dn"] == pytest.approx(7.0)
    assert coupling == pytest.approx(4.0)
    assert added["xa"] == pytest.approx(4.0)
    assert added["xb"] == pytest.approx(6.0)
    assert added["clk"] == pytest.approx(0.5)


def test_each_drain_keeps_its_own_wire(tmp_path):
    added, _ = run(tmp_path, macro(3.0, 5.0, 4.0))
    assert added["dp"] == pytest.approx(7.0)
    assert added["dn"] == pytest.approx(9.0)


def test_units_of_magic_values():
    assert wiring.femtofarads("1.5p") == pytest.approx(1500)
    assert wiring.femtofarads("2a") == pytest.approx(0.002)
    assert wiring.femtofarads("1e-15") == pytest.approx(1)
    assert wiring.femtofarads("0") == 0
    with pytest.raises(ValueError):
        wiring.femtofarads("2x")


def test_a_garbled_capacitor_fails(tmp_path):
    with pytest.raises(ValueError, match="unread capacitor"):
        wiring.capacitors(write(tmp_path, "bad.spice", "C1 dp vss\n"))


def test_a_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(ValueError, match="no capacitor"):
        wiring.capacitors(write(tmp_path, "empty.spice", ".subckt x a\n.ends\n"))


def test_a_missing_net_fails(tmp_path):
    with pytest.raises(ValueError, match="no net clk"):
        run(tmp_path, macro(5.0, 3.0, 4.0).replace(" clk ", " out "))


def test_estimates_need_every_wire(tmp_path):
    loads = write(tmp_path, "loads.spice", ".subckt wire_loads dp dn xa xb clk vss\ncwire_dp dp vss 15f\n"
                  "cwire_dn dn vss 15f\ncwire_xa xa vss 20f\ncwire_xb xb vss 20f\ncwire_clk clk vss 10f\n.ends\n")
    assert wiring.estimates(loads) == {"dp": 15, "dn": 15, "xa": 20, "xb": 20, "clk": 10}
    loads.write_text(loads.read_text().replace("cwire_clk clk vss 10f\n", ""))
    with pytest.raises(ValueError, match="estimates"):
        wiring.estimates(loads)


def test_table_doubles_the_coupling_of_the_drains_alone():
    added = {"dp": 9.0, "dn": 7.0, "xa": 4.0, "xb": 6.0, "clk": 0.5}
    estimated = {"dp": 15.0, "dn": 15.0, "xa": 20.0, "xb": 20.0, "clk": 10.0}
    lines = wiring.table(added, 4.0, estimated, "a run").split("\n")
    row = lines.index("   * - dn")
    assert lines[row + 1:row + 5] == ["     - 15.0", "     - 7.0", "     - 4.0", "     - 11.0"]
    row = lines.index("   * - xb")
    assert lines[row + 1:row + 5] == ["     - 20.0", "     - 6.0", "     -", "     - 6.0"]
