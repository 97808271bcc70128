import numpy as np
import pytest

from bobreso import command, headroom
from bobreso.headroom import NetlistError
from bobreso.measure import MeasurementError
from bobreso.rawfile import Plot, RawFileError

NFET = "sky130_fd_pr__nfet_01v8"
FREQUENCY = 606e6
STEP = 5e-12

# SCHEMATIC
# The tail mirror as a subcircuit of the core, with the reference branch and the mode switch
# that also touch vbn, vcas and vcasb
SCHEMATIC = f"""\
* test schematic
.subckt tail_mirror vdd vss iref full tail_p tail_n
xrbias iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=11
xmref xref vbn vss vss {NFET} w=15 l=0.3 nf=3
xmcref vbn vcas xref vss {NFET} w=5 l=0.18 nf=1
xma_p xa_p vbn vss vss {NFET} w=1790 l=0.3 nf=358
xmb_p xb_p vbn vss vss {NFET} w=2440 l=0.3 nf=488
xmca_p tail_p vcas xa_p vss {NFET} w=190 l=0.18 nf=38
xmcb_p tail_p vcasb xb_p vss {NFET} w=260 l=0.18
+ nf=52 ad={{0.145 * 260}}
xma_n xa_n vbn vss vss {NFET} w=1790 l=0.3 nf=358
xmb_n xb_n vbn vss vss {NFET} w=2440 l=0.3 nf=488
xmca_n tail_n vcas xa_n vss {NFET} w=190 l=0.18 nf=38
xmcb_n tail_n vcasb xb_n vss {NFET} w=260 l=0.18 nf=52
xswn vcasb full vcas vss {NFET} w=10 l=0.15 nf=2
xmoff vcasb full_b vss vss {NFET} w=1 l=0.15 nf=1
.ends tail_mirror

.subckt cross_pair vdd vss dp dn gp gn sp sn params: width=400
xm_p dp gp sp vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80
xm_n dn gn sn vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80
.ends cross_pair

.subckt osc_core vdd vss iref full cl2 cl1 cl0 dp dn gp gn xa xb
xpair vdd vss dp dn gp gn source_p source_n cross_pair params: width=400
xtail vdd vss iref full source_p source_n tail_mirror
.ends osc_core
"""

# MERGED EXTRACTION
# Flat, devices by number, some diffusions listed source first, inner nets labelled
EXTRACTED = f"""\
.subckt osc_core vdd vss iref full cl2 cl1 cl0 dp dn gp gn xa xb
X0 vss vbn xa_p vss {NFET} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3 m=358
X1 vss vbn xb_p vss {NFET} w=5 l=0.3 m=488
X2 source_n vcasb xb_n vss {NFET} w=5 l=0.18 m=52
X3 vss vbn xb_n vss {NFET} w=5 l=0.3 m=488
X4 xa_n vbn vss vss {NFET} w=5 l=0.3 m=358
X5 source_p vcasb xb_p vss {NFET} w=5 l=0.18 m=52
X6 source_n vcas xa_n vss {NFET} w=5 l=0.18 m=38
X7 xa_p vcas source_p vss {NFET} w=5 l=0.18 m=38
X8 a_n1_2# vbn vss vss {NFET} w=5 l=0.3 m=3
X9 dp gp source_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=80
X10 source_p xa sky130_fd_pr__cap_mim_m3_1 l=14.64 w=14.64
C0 source_p vss 1.2f
.ends osc_core
"""

SCHEMATIC_ROLES = {
    "mirror_a_p": ("xtail.xma_p", "xtail.xa_p", "vss"),
    "cascode_a_p": ("xtail.xmca_p", "source_p", "xtail.xa_p"),
    "mirror_b_p": ("xtail.xmb_p", "xtail.xb_p", "vss"),
    "cascode_b_p": ("xtail.xmcb_p", "source_p", "xtail.xb_p"),
    "mirror_a_n": ("xtail.xma_n", "xtail.xa_n", "vss"),
    "cascode_a_n": ("xtail.xmca_n", "source_n", "xtail.xa_n"),
    "mirror_b_n": ("xtail.xmb_n", "xtail.xb_n", "vss"),
    "cascode_b_n": ("xtail.xmcb_n", "source_n", "xtail.xb_n"),
}


def roles_of(text):
    found = headroom.tail_devices(headroom.flatten(headroom.subcircuits(text)))
    return {role: tuple((device.path, device.upper, device.lower) for device in members)
            for role, members in found.items()}


# LOOKUP
def test_lookup_on_schematic():
    assert roles_of(SCHEMATIC) == {role: (entry,) for role, entry in SCHEMATIC_ROLES.items()}


def test_lookup_on_extraction():
    roles = roles_of(EXTRACTED)
    assert roles["mirror_a_p"] == (("x0", "xa_p", "vss"),)
    assert roles["mirror_a_n"] == (("x4", "xa_n", "vss"),)
    assert roles["cascode_a_p"] == (("x7", "source_p", "xa_p"),)
    assert roles["cascode_b_n"] == (("x2", "source_n", "xb_n"),)
    assert roles["mirror_b_p"] == (("x1", "xb_p", "vss"),)


def test_lookup_keeps_every_parallel_device():
    text = EXTRACTED.replace(".ends", f"X11 xb_p vbn vss vss {NFET} w=5 l=0.3 m=10\n.ends")
    assert roles_of(text)["mirror_b_p"] == (("x1", "xb_p", "vss"), ("x11", "xb_p", "vss"))


@pytest.mark.parametrize("separator", ["_", "/", "."])
def test_lookup_takes_label_behind_instance_path(separator):
    text = EXTRACTED.replace(" vbn ", f" xtail{separator}vbn ")
    assert roles_of(text)["mirror_b_n"] == (("x3", "xb_n", "vss"),)


def test_lookup_refuses_ambiguous_label():
    text = EXTRACTED.replace("X8 a_n1_2# vbn", "X8 a_n1_2# xtail_vbn")
    with pytest.raises(NetlistError, match="ambiguous"):
        roles_of(text)


@pytest.mark.parametrize("old, new, named", [
    ("X2 source_n vcasb xb_n", "X2 source_n vcas xb_n", "cascode_b_n"),
    (f"X4 xa_n vbn vss vss {NFET}", "X4 xa_n vbn vss vss sky130_fd_pr__pfet_01v8", "mirror_a_n"),
    ("X7 xa_p vcas source_p", "X7 xa_p vcas dp", "cascode_a_p"),
])
def test_lookup_names_missing_device(old, new, named):
    with pytest.raises(NetlistError, match=named):
        roles_of(EXTRACTED.replace(old, new))


@pytest.mark.parametrize("net", ["vbn", "vcasb", "xb_p", "source_n"])
def test_lookup_names_missing_net(net):
    text = EXTRACTED.replace(f" {net} ", " a_n9_9# ")
    with pytest.raises(NetlistError, match=f"no net {net}"):
        roles_of(text)


def test_lookup_of_unlabelled_extraction_fails():
    text = EXTRACTED
    for net in ("vbn", "vcasb", "vcas", "xa_p", "xb_p", "xa_n", "xb_n", "source_p", "source_n"):
        text = text.replace(f" {net} ", f" a_{net}# ")
    with pytest.raises(NetlistError, match="label it"):
        roles_of(text)


@pytest.mark.parametrize("text, words", [
    (SCHEMATIC.replace(".ends osc_core", ""), "no .ends"),
    (SCHEMATIC.replace(".ends tail_mirror", ""), "inside"),
    ("X0 a b c\n.ends\n", "outside"),
    (SCHEMATIC.replace("osc_core", "core"), "no subcircuit osc_core"),
    (SCHEMATIC.replace("xtail vdd vss iref full source_p", "xtail vdd vss iref source_p"), "gives 5 nodes"),
    (SCHEMATIC + ".subckt cross_pair a\n.ends\n", "defined twice"),
    (SCHEMATIC.replace("xpair vdd", ".include pair.spice\nxpair vdd"), "not followed"),
    (SCHEMATIC.replace("xpair vdd vss dp dn gp gn source_p source_n cross_pair", "xpair w=1"), "no nodes"),
    (SCHEMATIC.replace("xpair vdd vss dp dn gp gn source_p source_n cross_pair",
                       "xself vdd vss iref full cl2 cl1 cl0 dp dn gp gn xa xb osc_core"), "itself"),
    ("+ w=1\n" + SCHEMATIC, "continuation"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(NetlistError, match=words):
        roles_of(text)


def test_lookup_of_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        headroom.lookup(tmp_path / "none.spice")


def test_deck_saves_nodes_and_vdsat_but_not_ground(tmp_path):
    found = headroom.tail_devices(headroom.flatten(headroom.subcircuits(SCHEMATIC)))
    deck = command.kicked_deck("headroom.sp", tmp_path / "headroom.sp", "h.spice", "n.spice", command.BENCHES.parent,
                               headroom.MAX_STEP, tail_saves=headroom.tail_saves(found))
    text = deck.read_text()
    assert "xfull oscillator full=1 supply={vdd}" in text
    assert "xecon oscillator full=0 supply={vdd}" in text
    assert f".save @m.xecon.xdut.xcore.xtail.xmcb_n.m{NFET}[vdsat]" in text
    assert "v(xfull.xdut.xcore.xtail.xb_p)" in text and "v(xfull.xdut.xcore.source_n)" in text
    assert "xcore.vss" not in text


# MARGIN
def devices():
    return headroom.tail_devices(headroom.flatten(headroom.subcircuits(SCHEMATIC)))


def margin_plot(dips=None, stop=120e-9, vdsat_form="v({})"):
    """Node voltages of 0.25 V at the mirror nodes and 0.5 V at the sources, with 0.15 V of vdsat
    everywhere: each margin is 0.1 V but where dips takes it (role: (depth, time))."""
    t = np.arange(0, stop, STEP)
    vectors = {"time": t}
    for mode in headroom.MODES:
        for role, members in devices().items():
            device = members[0]
            if role.startswith("mirror"):
                vectors[headroom.node_vector(mode, device.upper)] = np.full_like(t, 0.25)
            else:
                vectors[headroom.node_vector(mode, device.upper)] = np.full_like(t, 0.5)
            vectors[vdsat_form.format(headroom.vdsat_vector(mode, device))] = np.full_like(t, 0.15)
        for role, (depth, time) in (dips or {}).items():
            device = devices()[role][0]
            name = vdsat_form.format(headroom.vdsat_vector(mode, device))
            vectors[name] = vectors[name] + depth * np.exp(-((t - time) / 1e-9) ** 2)
    return Plot("headroom", "Transient Analysis", False, vectors)


def test_margin_of_flat_tail():
    least, source = headroom.margins(margin_plot(), devices(), "full")
    assert len(least) == 8
    assert min(least.values()) == pytest.approx(0.1)
    assert source == pytest.approx(0.5)


@pytest.mark.parametrize("dips, worst, value", [
    ({"mirror_b_p": (0.07, 80e-9), "cascode_a_n": (0.04, 90e-9)}, "mirror_b_p", 0.03),
    ({"mirror_b_p": (0.04, 80e-9), "cascode_a_n": (0.07, 90e-9)}, "cascode_a_n", 0.03),
])
def test_margin_takes_least_device_in_both_orders(dips, worst, value):
    least, _ = headroom.margins(margin_plot(dips), devices(), "full")
    name = min(least, key=least.get)
    assert name.startswith(worst)
    assert least[name] == pytest.approx(value, abs=1e-4)


def test_margin_skips_before_settled_start():
    least, _ = headroom.margins(margin_plot({"mirror_a_p": (0.3, 30e-9)}), devices(), "full")
    assert min(least.values()) == pytest.approx(0.1)


def test_economy_margin_leaves_out_segment_b():
    dips = {"cascode_b_p": (0.09, 80e-9), "mirror_a_n": (0.05, 100e-9)}
    least, _ = headroom.margins(margin_plot(dips), devices(), "econ")
    assert len(least) == 4
    assert min(least.values()) == pytest.approx(0.05, abs=1e-4)
    full, _ = headroom.margins(margin_plot(dips), devices(), "full")
    assert min(full.values()) == pytest.approx(0.01, abs=1e-4)


def test_margin_of_cascode_counts_from_mirror_node():
    plot = margin_plot()
    plot.vectors["v(xfull.xdut.xcore.source_p)"] = np.full_like(plot["time"], 0.3)
    least, source = headroom.margins(plot, devices(), "full")
    assert least["cascode_a_p (xtail.xmca_p)"] == pytest.approx(0.3 - 0.25 - 0.15)
    assert least["mirror_a_p (xtail.xma_p)"] == pytest.approx(0.1)
    assert source == pytest.approx(0.3)


def test_margin_needs_vdsat_vector():
    plot = margin_plot()
    del plot.vectors[f"v(@m.xfull.xdut.xcore.xtail.xmcb_n.m{NFET}[vdsat])"]
    with pytest.raises(RawFileError):
        headroom.margins(plot, devices(), "full")


def test_margin_needs_settled_part():
    with pytest.raises(MeasurementError):
        headroom.margins(margin_plot(stop=50e-9), devices(), "full")


def test_margin_refuses_nan():
    plot = margin_plot()
    plot.vectors["v(xecon.xdut.xcore.xtail.xa_n)"][5000] = np.nan
    with pytest.raises(MeasurementError):
        headroom.margins(plot, devices(), "econ")


# REPORT
def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def with_motional_current(plot, envelopes):
    t = plot["time"]
    for mode, envelope in envelopes.items():
        plot.vectors[f"i(l.x{mode}.xfbar.xfbar.lm)"] = envelope(t) * np.sin(2 * np.pi * FREQUENCY * t)
    return plot


def test_report_of_settled_oscillators(capsys):
    plot = with_motional_current(margin_plot({"mirror_b_n": (0.06, 100e-9)}),
                                 {mode: lambda t: 1 - 0.03 * np.exp(-t / 10e-9) for mode in headroom.MODES})
    headroom.report(plot, devices())
    printed = figures(capsys.readouterr().out)
    assert printed["tail_margin_full_v"] == pytest.approx(0.04, abs=1e-4)
    assert printed["tail_margin_econ_v"] == pytest.approx(0.1, abs=1e-4)
    assert printed["source_min_full_v"] == pytest.approx(0.5)
    assert printed["growth_full"] > 1


def test_report_gives_no_margin_for_dying_oscillator(capsys):
    plot = with_motional_current(margin_plot(), {"full": lambda t: 1 - 0.03 * np.exp(-t / 10e-9),
                                                 "econ": lambda t: np.exp(-t / 200e-9)})
    headroom.report(plot, devices())
    text = capsys.readouterr().out
    printed = figures(text)
    assert "tail_margin_full_v" in printed
    assert "tail_margin_econ_v" not in printed and "source_min_econ_v" not in printed
    assert "econ mode has not settled" in text


def test_margin_reads_vdsat_only_as_voltage_vector():
    plot = margin_plot(vdsat_form="{}")
    with pytest.raises(RawFileError):
        headroom.margins(plot, devices(), "full")
