import pytest

from bobreso import command, headroom, model, noise, transformer
from bobreso.command import BenchError

ROOT = command.BENCHES.parent


# FIELDS
def test_fields_are_filled_and_ngspice_braces_kept():
    text = command.filled("vfull full 0 {<<full>>*vdd}\n.save v(x<<mode>>.dp)\n", {"full": 1, "mode": "econ"})
    assert text == "vfull full 0 {1*vdd}\n.save v(xecon.dp)\n"


def test_a_field_without_a_value_fails():
    with pytest.raises(BenchError, match="<<mode>>"):
        command.filled("x<<mode>> oscillator full=<<full>>\n", {"full": 1})


def test_a_value_without_a_field_fails():
    with pytest.raises(BenchError, match="<<stop>>"):
        command.filled("x<<mode>> oscillator\n", {"mode": "full", "stop": 1e-6})


@pytest.mark.parametrize("text", ["x<<mode> oscillator\n", "x<< mode >> oscillator\n", "x<<mode>><<\n"])
def test_a_garbled_field_fails(text):
    with pytest.raises(BenchError, match="garbled"):
        command.filled(text, {"mode": "full"} if text.count("<<mode>>") else {})


def test_a_missing_deck_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        command.write_deck("none.sp", tmp_path / "none.sp")


def test_included_decks_hold_no_fields():
    for path in command.BENCHES.glob("*.spice"):
        assert "<<" not in path.read_text(), path.name


# DECKS OF THE COMMAND BENCHES
# Each is written as its bench writes it, and must come out whole.
def written(path):
    text = path.read_text()
    assert "<<" not in text and ">>" not in text
    assert text.splitlines()[0] and not text.startswith((".", "*"))
    return text


def test_noise_decks_of_both_modes(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text("")
    for mode, level in (("full", 1), ("econ", 0)):
        loop, carrier, pair = noise.write_decks(tmp_path, header, netlist, ROOT, mode)
        assert f"vfull full_drive 0 {{{level}*vdd}}\n" in written(loop)
        assert f"write loop_noise_{mode}.raw all\n" in written(loop)
        assert f"x{mode} oscillator full={level} supply={{vdd}}\n" in written(carrier)
        assert f".csparam stop_time={noise.CARRIER_STOP}\n" in written(carrier)
        assert f"x{mode} dp dn gp gn sp sn pair_with_tail full={level}\n" in written(pair)
        assert noise.pair_device(mode) in written(pair)


def test_headroom_deck(tmp_path):
    device = headroom.TailDevice("mirror_a_p", "xtail.xma_p", "sky130_fd_pr__nfet_01v8", "xtail.xa_p", "vss")
    deck = command.kicked_deck("headroom.sp", tmp_path / "headroom.sp", "h.spice", "n.spice", ROOT,
                               headroom.MAX_STEP, tail_saves=headroom.tail_saves({"mirror_a_p": [device]}))
    text = written(deck)
    assert ".save v(xfull.xdut.xcore.xtail.xa_p)\n" in text
    assert ".save @m.xecon.xdut.xcore.xtail.xma_p.msky130_fd_pr__nfet_01v8[vdsat]\n" in text
    assert "set rawfile = headroom.raw\n" in text


def test_model_decks(tmp_path, monkeypatch):
    parameters = {mode: {name: index + 1.5 for index, name in enumerate(model.MODEL_PARAMETERS)}
                  for mode in model.MODES}
    parameters["full"]["gm"] = 0.066
    transistors, models = model.oscillator_decks(tmp_path, "h.spice", "n.spice", ROOT, parameters)
    written(transistors)
    assert " gm_econ=1.5 " in written(models) and " gm_full=0.066 " in written(models)
    for stop, name in ((model.STARTUP_STOP, "model_startup"), (model.GROWTH_SPAN, "model_growth")):
        text = written(model.startup_deck(tmp_path, ROOT, 1.8, parameters, stop, name))
        assert f"tran 0.1n {stop} 0 " in text and f"write {name}.raw\n" in text

    # the probe decks run at once, so a run that prints nothing stops the bench after writing them
    monkeypatch.setattr(model, "run_ngspice", lambda deck, folder: "")
    with pytest.raises(BenchError):
        model.transistor_probes(tmp_path, "h.spice", "n.spice", ROOT, 1.8)
    with pytest.raises(BenchError):
        model.model_probes(tmp_path, ROOT, 1.8, parameters, "final")
    with pytest.raises(BenchError):
        model.block_parameters(tmp_path, "h.spice", ROOT)
    for name in ("model_probes", "model_fit_final"):
        text = written(tmp_path / f"{name}.sp")
        assert text.count("ac lin 1 ") == len(model.FREQUENCIES)
        assert 'echo "port_full_1_im = $&part"' in text
    written(tmp_path / "model_blocks.sp")


@pytest.mark.parametrize("code, pins", [(0, "0 0 0"), (5, "vdd 0 vdd")])
def test_transistor_probe_deck_sets_the_code(tmp_path, monkeypatch, code, pins):
    monkeypatch.setattr(model, "run_ngspice", lambda deck, folder: "")
    with pytest.raises(BenchError):
        model.transistor_probes(tmp_path, "h.spice", "n.spice", ROOT, 1.8, code)
    assert f"xcore vdd 0 iref full {pins} dp dn dn dp xa xb osc_core\n" in written(tmp_path / "model_probes.sp")


def test_transformer_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("")
    deck, raw = transformer.write_deck(tmp_path, header, ROOT / transformer.CELL_FILE,
                                       ROOT / transformer.RESONATOR_FILE)
    assert f"vpad pa 0 dc {transformer.PAD_PROBE_VOLTAGE}\n" in written(deck)
    assert f"write {raw} v(sp) v(sn)\n" in written(deck)
