import math

import numpy as np
import pytest

from bobreso import command, noise
from bobreso.measure import MeasurementError
from bobreso.rawfile import RawFileError

F0 = 606.0037e6
TEMPERATURE = 27.0
KELVIN = TEMPERATURE + 273.15
FOUR_KT = 4 * noise.BOLTZMANN * KELVIN


def series_resonator(frequency, q, f0=F0, gain=1.0):
    """Transfer R / (R + jX) of a series RLC, whose phase falls through zero at f0."""
    detuning = frequency / f0 - f0 / frequency
    return gain / (1 + 1j * q * detuning)


def sweep():
    # the loop sweep of benches/noise_loop.sp
    return np.linspace(604.5e6, 608.5e6, 401)


# LEESON
def test_leeson_known_inputs():
    # floor 1e-17 V^2/Hz against 1 V is -170 dBc/Hz; f0 / (2 Q fm) = 3 adds 10 dB
    assert noise.leeson(1e-17, 1.0, 600e6, 1000, 100e3) == pytest.approx(-160.0, abs=1e-9)


def test_leeson_scales_with_carrier_power_and_q():
    reference = noise.leeson(1e-17, 0.5, 600e6, 1000, 100e3)
    assert noise.leeson(1e-17, 1.0, 600e6, 1000, 100e3) == pytest.approx(reference - 6.0206, abs=1e-3)
    assert noise.leeson(4e-17, 1.0, 600e6, 1000, 100e3) == pytest.approx(reference, abs=1e-9)
    # far inside the resonator bandwidth, twice the Q is 6 dB less
    inside = noise.leeson(1e-17, 1.0, 600e6, 1000, 1e3)
    assert noise.leeson(1e-17, 1.0, 600e6, 2000, 1e3) == pytest.approx(inside - 6.0206, abs=1e-3)


def test_leeson_floor_far_out():
    assert noise.leeson(1e-17, 1.0, 600e6, 1000, 1e12) == pytest.approx(-170.0, abs=1e-6)


@pytest.mark.parametrize("argument", range(5))
@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan])
def test_leeson_refuses_non_positive_inputs(argument, bad):
    values = [1e-17, 1.0, 600e6, 1000, 100e3]
    values[argument] = bad
    with pytest.raises(MeasurementError):
        noise.leeson(*values)


def test_leeson_flicker_factor():
    white = noise.leeson(1e-17, 1.0, 600e6, 1000, 100e3)
    assert noise.leeson(1e-17, 1.0, 600e6, 1000, 100e3, 0.0) == pytest.approx(white, abs=1e-12)
    # a corner at the offset doubles the noise, and three times the offset makes it four times
    assert noise.leeson(1e-17, 1.0, 600e6, 1000, 100e3, 100e3) == pytest.approx(white + 3.0103, abs=1e-4)
    assert noise.leeson(1e-17, 1.0, 600e6, 1000, 100e3, 300e3) == pytest.approx(white + 6.0206, abs=1e-4)


@pytest.mark.parametrize("bad", [-1.0, math.nan, math.inf])
def test_leeson_refuses_bad_corner(bad):
    with pytest.raises(MeasurementError):
        noise.leeson(1e-17, 1.0, 600e6, 1000, 100e3, bad)


# FLICKER CORNER
def flicker_spectrum(corner, slope=1.0, white=4e-18):
    f = np.logspace(3, 8, 101)
    return f, white * (corner / f) ** slope, np.full(f.size, white)


@pytest.mark.parametrize("corner", [2.6e5, 3.1e6])
@pytest.mark.parametrize("slope", [1.0, 1.2])
def test_flicker_corner_known_answer(corner, slope):
    assert noise.flicker_corner(*flicker_spectrum(corner, slope)) == pytest.approx(corner, rel=1e-9)


def test_flicker_corner_follows_the_white_level():
    f, flicker, white = flicker_spectrum(2.6e5)
    assert noise.flicker_corner(f, flicker, white / 2) == pytest.approx(5.2e5, rel=1e-9)
    assert noise.flicker_corner(f, flicker, white * 2) == pytest.approx(1.3e5, rel=1e-9)


def test_flicker_corner_refuses_swapped_densities():
    f, flicker, white = flicker_spectrum(2.6e5)
    with pytest.raises(MeasurementError):
        noise.flicker_corner(f, white, flicker)


@pytest.mark.parametrize("corner", [5e2, 2e8])
def test_flicker_corner_outside_sweep_fails(corner):
    with pytest.raises(MeasurementError):
        noise.flicker_corner(*flicker_spectrum(corner))


@pytest.mark.parametrize("bad", ["nan", "zero", "short", "descending"])
def test_flicker_corner_refuses_garbled_input(bad):
    f, flicker, white = flicker_spectrum(2.6e5)
    if bad == "nan":
        flicker[10] = math.nan
    elif bad == "zero":
        white[50] = 0.0
    elif bad == "short":
        white = white[:-1]
    else:
        f = f[::-1]
    with pytest.raises(MeasurementError):
        noise.flicker_corner(f, flicker, white)


# LOADED Q
@pytest.mark.parametrize("q", [300.0, 884.0, 2000.0])
def test_q_from_phase_slope_of_series_resonator(q):
    f = sweep()
    a = series_resonator(f, q, gain=1.3)
    f0, value = noise.main_crossing(f, a, 606.43e6)
    assert f0 == pytest.approx(F0, rel=1e-7)
    assert abs(value) == pytest.approx(1.3, rel=2e-3)
    assert noise.loaded_q(f, a, f0) == pytest.approx(q, rel=5e-4)


def test_q_outside_sweep_raises():
    f = sweep()
    with pytest.raises(MeasurementError):
        noise.loaded_q(f, series_resonator(f, 1000), 600e6)


# ZERO-PHASE CROSSING
def two_crossings(f, first, second, slope):
    # The phase falls through zero at first and second and rises between them. The gain runs
    # with frequency, so each crossing has its own.
    period = second - first
    span = f[-1] - f[0]
    return (1.5 + slope * (f - f[0]) / span) - 1j * np.sin(2 * np.pi * (f - first) / period)


@pytest.mark.parametrize("slope", [0.5, -0.5])
@pytest.mark.parametrize("target, pick", [(605.7e6, 605.5e6), (607.3e6, 607.5e6)])
def test_crossing_nearest_target(slope, target, pick):
    f = sweep()
    a = two_crossings(f, 605.5e6, 607.5e6, slope)
    f0, value = noise.main_crossing(f, a, target)
    assert f0 == pytest.approx(pick, abs=200)
    assert value.real == pytest.approx(1.5 + slope * (pick - f[0]) / (f[-1] - f[0]), rel=1e-3)


def test_crossing_skips_rising_phase():
    # the rising crossing midway at 606.5 MHz lies nearest, and is no series resonance
    f = sweep()
    f0, _ = noise.main_crossing(f, two_crossings(f, 605.5e6, 607.5e6, 0.5), 606.55e6)
    assert f0 == pytest.approx(607.5e6, abs=200)


def test_no_falling_crossing_raises():
    f = sweep()
    with pytest.raises(MeasurementError):
        noise.main_crossing(f, 1 + 0.1j * np.ones_like(f), F0)


# CARRIER
def test_carrier_amplitude_of_sine():
    t = np.arange(0, 40e-9, 5e-12)
    v = 0.7 * np.sin(2 * np.pi * F0 * t + 0.4)
    amplitude, change = noise.carrier_amplitude(t, v, 20e-9)
    assert amplitude == pytest.approx(0.7, rel=2e-3)
    assert change == pytest.approx(0, abs=0.05)


def test_carrier_change_has_sign_of_growth():
    t = np.arange(0, 40e-9, 5e-12)
    v = 0.7 * (1 + (t - 20e-9) * 1e6) * np.sin(2 * np.pi * F0 * t)
    # 2% over the window, so about 1% between the means of its halves
    _, change = noise.carrier_amplitude(t, v, 20e-9)
    assert 0.8 < change < 1.0
    _, change = noise.carrier_amplitude(t, v[::-1], 20e-9)
    assert -1.0 < change < -0.8


def test_carrier_needs_cycles():
    t = np.arange(0, 21e-9, 5e-12)
    with pytest.raises(MeasurementError):
        noise.carrier_amplitude(t, np.sin(2 * np.pi * F0 * t), 20e-9)


# RESISTOR NOISE
def test_nyquist_ratio_of_thermal_noise():
    assert noise.nyquist_ratio(FOUR_KT * 250, 250 + 30j, TEMPERATURE) == pytest.approx(1, rel=1e-12)
    assert noise.nyquist_ratio(FOUR_KT * 125, 250, TEMPERATURE) == pytest.approx(0.5, rel=1e-12)


def test_nyquist_ratio_refuses_bad_probe():
    with pytest.raises(MeasurementError):
        noise.nyquist_ratio(FOUR_KT * 250, -250, TEMPERATURE)
    with pytest.raises(MeasurementError):
        noise.nyquist_ratio(math.nan, 250, TEMPERATURE)


EXTRACTED = """\
* osc_core
.subckt osc_core vdd vss iref full cl2 cl1 cl0 dp dn gp gn xa xb
X0 vss a_1# a_2# vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.7 ps=5 w=5 l=0.3 m=4
X8 a_3# a_4# vss sky130_fd_pr__res_high_po_0p35 l=35
X38 a_5# dp vss sky130_fd_pr__res_high_po_5p73
+ l=3.15
X41 vdd a_5# vss sky130_fd_pr__res_high_po_5p73 l=1.96
X60 dn a_6# vss sky130_fd_pr__res_high_po_5p73 l=3.15
X27 dp xb sky130_fd_pr__cap_mim_m3_1 l=14 w=14
.ends
.subckt clock_buffer vdd vss inp inn clk
xr inp vss vss sky130_fd_pr__res_high_po w=1 l=1
.ends
"""

SCHEMATIC = """\
.subckt osc_core vdd vss iref full cl2 cl1 cl0 dp dn gp gn xa xb
xpair vdd vss full dp dn gp gn source_p source_n cross_pair
.ends osc_core
.subckt cross_pair vdd vss full dp dn gp gn sp sn
xm_p dp gp sp vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15
xrl_p1 dp load_p vss sky130_fd_pr__res_high_po w=5.73 l=3.15
xrl_n1 dn load_n vss sky130_fd_pr__res_high_po w=5.73 l=3.15
xrle_p1 load_p vdd vss sky130_fd_pr__res_high_po w=5.73 l=1.96
.ends cross_pair
"""


def test_drain_resistors_of_extraction():
    assert noise.drain_resistors(EXTRACTED) == ["x38", "x60"]


def test_drain_resistors_through_hierarchy():
    assert noise.drain_resistors(SCHEMATIC) == ["xpair.xrl_p1", "xpair.xrl_n1"]


def test_drain_resistors_missing():
    with pytest.raises(MeasurementError):
        noise.drain_resistors(EXTRACTED.replace("osc_core", "other"))
    with pytest.raises(MeasurementError):
        noise.drain_resistors(EXTRACTED.replace(" dp ", " dx ").replace("dn a_6#", "dx a_6#"))


def test_kick_search_splits_into_parameters_and_control():
    parameters, control = command.kick_search_parts(noise.KICK_FILE)
    assert "foreach name $oscillators" in control
    assert "write $rawfile" in control
    for part in (parameters, control):
        assert ".control" not in part.lower() and ".endc" not in part.lower()


def test_kick_search_with_two_control_blocks_raises(tmp_path):
    path = tmp_path / "kick.spice"
    path.write_text(".control\nop\n.endc\n.control\nop\n.endc\n")
    with pytest.raises(noise.BenchError):
        command.kick_search_parts(path)


# RUN FOLDER
def write_raw(path, plotname, names, columns, is_complex):
    lines = ["Title: test", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        values = []
        for column in columns:
            value = column[point]
            values.append(f"{float(value.real)!r},{float(value.imag)!r}" if is_complex else repr(float(value)))
        lines.append(f" {point}\t" + "\n\t".join(values))
    path.write_text("\n".join(lines) + "\n")


LOAD_SHARE = 0.12
INPUT_NOISE = 2.5e-9
Q = 900.0
GAIN = 1.3


def write_run(folder, mode="full", q=Q, gain=GAIN):
    f = sweep().astype(complex)
    a = series_resonator(f.real, q, gain=gain)
    gate = 0.5 + 0.1j
    write_raw(folder / f"loop_ac_{mode}.raw", "AC Analysis", ["frequency", "v(dp_a)", "v(dn_a)", "v(gp_a)", "v(gn_a)"],
              [f, -a * gate / 2, a * gate / 2, gate / 2 + 0 * f, -gate / 2 + 0 * f], True)

    output = INPUT_NOISE * np.abs(a)
    load = output * math.sqrt(LOAD_SHARE / 2)
    rest = output * math.sqrt(1 - LOAD_SHARE)
    write_raw(folder / f"loop_noise_{mode}.raw", "Noise Spectral Density Curves",
              ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise_r.xcore_a.x38.x0.rbody", "onoise_r.xcore_a.x38.x0.rbody_thermal",
               "onoise_r.xcore_a.x60.x0.rbody", "onoise.m.xcore_a.x0.msky130_fd_pr__nfet_01v8",
               "onoise_r.xcore_a.x8.x0.rbody"],
              [f.real, INPUT_NOISE + 0 * f.real, output, load, load, load, rest, 0.1 * rest], False)

    write_raw(folder / f"probe_ac_{mode}.raw", "AC Analysis", ["frequency", "v(probe)"],
              [np.array([606e6 + 0j]), np.array([250 - 20j])], True)
    write_raw(folder / f"probe_noise_{mode}.raw", "Noise Spectral Density Curves", ["frequency", "onoise_spectrum"],
              [np.array([606e6]), np.array([math.sqrt(FOUR_KT * 250)])], False)


def test_loop_figures_of_written_run(tmp_path):
    write_run(tmp_path)
    f0, gain, q, input_noise, share, ratio, loads = noise.loop_figures(tmp_path, EXTRACTED, TEMPERATURE, 606.43e6, "full")
    assert f0 == pytest.approx(F0, rel=1e-7)
    assert gain == pytest.approx(GAIN, rel=2e-3)
    assert q == pytest.approx(Q, rel=2e-3)
    assert input_noise == pytest.approx(INPUT_NOISE ** 2, rel=1e-9)
    assert share == pytest.approx(LOAD_SHARE, rel=1e-6)
    assert ratio == pytest.approx(1, rel=1e-9)
    assert loads == 2


@pytest.mark.parametrize("name", ["loop_ac", "loop_noise", "probe_ac", "probe_noise"])
def test_missing_raw_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / f"{name}_full.raw").unlink()
    with pytest.raises(noise.BenchError):
        noise.loop_figures(tmp_path, EXTRACTED, TEMPERATURE, 606.43e6, "full")


@pytest.mark.parametrize("name", ["loop_ac", "loop_noise", "probe_noise"])
def test_garbled_raw_fails(tmp_path, name):
    write_run(tmp_path)
    path = tmp_path / f"{name}_full.raw"
    text = path.read_text()
    path.write_text(text[:len(text) * 2 // 3])
    with pytest.raises(RawFileError):
        noise.loop_figures(tmp_path, EXTRACTED, TEMPERATURE, 606.43e6, "full")


def test_noise_with_a_zero_density_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "loop_noise_full.raw"
    lines = path.read_text().splitlines()
    start = lines.index("Values:") + 1
    lines[start + 1] = "\t0.0"  # inoise_spectrum of the first point
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        noise.loop_figures(tmp_path, EXTRACTED, TEMPERATURE, 606.43e6, "full")


def test_noise_without_load_vectors_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "loop_noise_full.raw"
    path.write_text(path.read_text().replace("xcore_a.x60", "xcore_a.x61"))
    with pytest.raises(MeasurementError):
        noise.loop_figures(tmp_path, EXTRACTED, TEMPERATURE, 606.43e6, "full")


def test_noise_on_other_sweep_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "loop_noise_full.raw"
    lines = path.read_text().splitlines()
    start = lines.index("Values:") + 1
    lines[start] = " 0\t604000000.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        noise.loop_figures(tmp_path, EXTRACTED, TEMPERATURE, 606.43e6, "full")


def write_pair_run(folder, corner=2.6e5, white=4e-18, mode="full"):
    f, flicker, white = flicker_spectrum(corner, 1.2, white)
    device = noise.pair_device(mode)
    write_raw(folder / f"pair_noise_{mode}.raw", "Noise Spectral Density Curves",
              ["frequency", device, f"{device}.1overf"],
              [f, np.sqrt(flicker + white), np.sqrt(flicker)], False)


def test_pair_figures_of_written_run(tmp_path):
    write_pair_run(tmp_path)
    assert noise.pair_figures(tmp_path, "full") == pytest.approx(2.6e5, rel=1e-6)


def test_pair_figures_without_run_fails(tmp_path):
    with pytest.raises(noise.BenchError):
        noise.pair_figures(tmp_path, "full")


def test_pair_figures_without_flicker_vector_fails(tmp_path):
    write_pair_run(tmp_path)
    path = tmp_path / "pair_noise_full.raw"
    path.write_text(path.read_text().replace(".1overf", ".id"))
    with pytest.raises(RawFileError):
        noise.pair_figures(tmp_path, "full")


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main(["bench"]) == 1
    assert "noise:" in capsys.readouterr().err


# BOTH MODES
def test_figure_names_keep_the_full_mode_row_figure():
    assert noise.figure_name("pn_100k", "full", "dbc") == "pn_100k_dbc"
    assert noise.figure_name("pn_100k", "econ", "dbc") == "pn_100k_econ_dbc"
    assert noise.figure_name("loaded_q", "econ") == "loaded_q_econ"


@pytest.mark.parametrize("first", noise.MODES)
def test_each_mode_reads_its_own_loop_run(tmp_path, first):
    own = {"full": (900.0, 1.3), "econ": (600.0, 1.1)}
    for mode in sorted(noise.MODES, key=lambda mode: mode != first):
        write_run(tmp_path, mode, *own[mode])
    for mode in noise.MODES:
        _, gain, q, *_ = noise.loop_figures(tmp_path, EXTRACTED, TEMPERATURE, 606.43e6, mode)
        assert q == pytest.approx(own[mode][0], rel=2e-3)
        assert gain == pytest.approx(own[mode][1], rel=2e-3)


def test_economy_loop_without_its_own_run_fails(tmp_path):
    write_run(tmp_path, "full")
    with pytest.raises(noise.BenchError):
        noise.loop_figures(tmp_path, EXTRACTED, TEMPERATURE, 606.43e6, "econ")


def test_each_mode_reads_its_own_pair_run(tmp_path):
    write_pair_run(tmp_path, corner=2.6e5, mode="full")
    write_pair_run(tmp_path, corner=1.3e5, mode="econ")
    assert noise.pair_figures(tmp_path, "full") == pytest.approx(2.6e5, rel=1e-6)
    assert noise.pair_figures(tmp_path, "econ") == pytest.approx(1.3e5, rel=1e-6)


def test_economy_pair_run_with_full_mode_vectors_fails(tmp_path):
    write_pair_run(tmp_path, mode="full")
    (tmp_path / "pair_noise_full.raw").rename(tmp_path / "pair_noise_econ.raw")
    with pytest.raises(RawFileError):
        noise.pair_figures(tmp_path, "econ")


def write_carrier_run(folder, mode, amplitude):
    t = np.arange(0, noise.CARRIER_STOP + 1e-12, 5e-12)
    drains = amplitude * np.sin(2 * np.pi * F0 * t)
    write_raw(folder / f"carrier_{mode}.raw", "Transient Analysis",
              ["time", f"v(x{mode}.xdut.dp)", f"v(x{mode}.xdut.dn)"], [t, drains / 2, -drains / 2], False)


def test_carrier_of_each_mode(tmp_path):
    write_carrier_run(tmp_path, "full", 0.65)
    write_carrier_run(tmp_path, "econ", 0.4)
    assert noise.carrier_figures(tmp_path, "full")[0] == pytest.approx(0.65, rel=2e-3)
    assert noise.carrier_figures(tmp_path, "econ")[0] == pytest.approx(0.4, rel=2e-3)
    (tmp_path / "carrier_full.raw").rename(tmp_path / "carrier_econ.raw")
    with pytest.raises(RawFileError):
        noise.carrier_figures(tmp_path, "econ")


def test_economy_figures_from_written_runs(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "econ", 600.0, 1.1)
    write_carrier_run(tmp_path, "econ", 0.4)
    write_pair_run(tmp_path, corner=1.3e5, mode="econ")
    monkeypatch.setattr(noise, "write_decks", lambda *arguments: ("loop", "carrier", "pair"))
    monkeypatch.setattr(noise, "run_ngspice", lambda deck, folder: 1.0)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)

    noise.mode_figures(tmp_path, None, netlist, None, TEMPERATURE, 606.43e6, "econ")
    out = capsys.readouterr().out
    printed = command.echoed(out, ["pn_100k_econ_dbc", "pn_100k_white_econ_dbc", "flicker_corner_econ_hz"])
    white = noise.leeson(INPUT_NOISE ** 2, 0.4, F0, 600.0, noise.OFFSET)
    assert printed["pn_100k_white_econ_dbc"] == pytest.approx(white, abs=0.02)
    assert printed["pn_100k_econ_dbc"] == pytest.approx(white + 10 * math.log10(1 + 1.3e5 / noise.OFFSET), abs=0.02)
    assert printed["flicker_corner_econ_hz"] == pytest.approx(1.3e5, rel=1e-4)
    assert "pn_100k_dbc =" not in out
