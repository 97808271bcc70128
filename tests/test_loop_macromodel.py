import subprocess
from pathlib import Path

import pytest

from bobreso import measure, rawfile

MACROMODEL = Path(__file__).resolve().parent / "cases" / "loop_macromodel.spice"
GM = 40e-3
DEGENERATION = 50.0

DECK = """\
Loop macromodel, one pass A = {gain}
.param gm={gm} rl={load} rdeg={degeneration}
.include "{macromodel}"
.control
set num_threads=1
ac lin 4001 500e6 700e6
write {raw} v(dp) v(dn) v(gp) v(gn)
.endc
.end
"""


def simulate(folder, load):
    gain = GM * load / (1 + GM * DEGENERATION / 2)
    deck = folder / "loop.cir"
    raw = folder / "loop.raw"
    deck.write_text(DECK.format(gain=gain, gm=GM, load=load, degeneration=DEGENERATION,
                                macromodel=MACROMODEL, raw=raw))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    return rawfile.read(raw)[0]


@pytest.mark.parametrize("gain", [1.2, 1.9, 2.5])
def test_loop_gain_of_macromodel(tmp_path, gain):
    # A = gm RL / (1 + gm R_deg / 2) at the resonance of the degeneration
    load = gain * (1 + GM * DEGENERATION / 2) / GM
    sweep = simulate(tmp_path, load)
    a = (sweep["v(dn)"] - sweep["v(dp)"]) / (sweep["v(gp)"] - sweep["v(gn)"])

    reading = measure.loop_reading(sweep["frequency"].real, a, f_target=600e6)
    assert reading.gain == pytest.approx(gain ** 2, rel=0.01)
    assert reading.frequency == pytest.approx(600e6, rel=1e-4)
    assert reading.spur_db is None


def test_drive_is_antiphase(tmp_path):
    sweep = simulate(tmp_path, load=95.0)
    assert sweep["v(gp)"] == pytest.approx(0.5, abs=1e-6)
    assert sweep["v(gn)"] == pytest.approx(-0.5, abs=1e-6)
