import subprocess

import numpy as np
import pytest

from bobreso import rawfile
from bobreso.rawfile import RawFileError

RESISTANCE = 1e3
CAPACITANCE = 1e-9
FREQUENCIES = [1e5, 5.5e5, 1e6]

DECK = """\
Raw file test, RC low pass
v1 a 0 dc 1 ac 1 pulse(0 1 0 1n 1n 1 2)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
set filetype={filetype}
op
write {folder}/{filetype}.raw
set appendwrite
ac lin 3 1e5 1e6
write {folder}/{filetype}.raw v(b) i(v1)
tran 10n 3u
write {folder}/{filetype}.raw v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    for filetype in ("ascii", "binary"):
        deck = folder / f"{filetype}.cir"
        deck.write_text(DECK.format(filetype=filetype, folder=folder))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


def low_pass(frequency):
    return 1 / (1 + 2j * np.pi * np.asarray(frequency) * RESISTANCE * CAPACITANCE)


@pytest.mark.parametrize("filetype", ["ascii", "binary"])
def test_three_plots(written, filetype):
    plots = rawfile.read(written / f"{filetype}.raw")
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis", "Transient Analysis"]
    assert all(plot.title.lower() == "raw file test, rc low pass" for plot in plots)
    assert [plot.complex for plot in plots] == [False, True, False]


@pytest.mark.parametrize("filetype", ["ascii", "binary"])
def test_operating_point(written, filetype):
    operating_point = rawfile.read(written / f"{filetype}.raw")[0]
    assert set(operating_point.vectors) == {"v(a)", "v(b)", "i(v1)"}
    assert operating_point["v(b)"] == pytest.approx([1.0])
    assert operating_point["i(v1)"] == pytest.approx([0.0], abs=1e-12)


@pytest.mark.parametrize("filetype", ["ascii", "binary"])
def test_complex_values(written, filetype):
    ac = rawfile.read(written / f"{filetype}.raw")[1]
    assert ac["frequency"].real == pytest.approx(FREQUENCIES)
    assert ac["V(B)"] == pytest.approx(low_pass(FREQUENCIES), rel=1e-9)

    # The source sinks the current that flows into the capacitor
    current = -(1 - low_pass(FREQUENCIES)) / RESISTANCE
    assert ac["i(v1)"] == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("filetype", ["ascii", "binary"])
def test_real_values(written, filetype):
    transient = rawfile.read(written / f"{filetype}.raw")[2]
    time = transient["time"]
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(3e-6)
    assert transient["v(b)"][-1] == pytest.approx(1 - np.exp(-(3e-6 - 1.5e-9) / 1e-6), abs=1e-3)


def test_ascii_and_binary_agree(written):
    ascii_plots = rawfile.read(written / "ascii.raw")
    binary_plots = rawfile.read(written / "binary.raw")
    for ascii_plot, binary_plot in zip(ascii_plots, binary_plots):
        for name, vector in ascii_plot.vectors.items():
            assert binary_plot[name] == pytest.approx(vector, rel=1e-12, abs=1e-300)


def test_binary_complex_keeps_every_bit(tmp_path):
    header = ("Title: signed zeros\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
              "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(n)\tvoltage\nBinary:\n")
    values = np.array([[1e6, complex(-0.5, -0.0)], [2e6, complex(-0.5, 0.0)]])
    path = tmp_path / "zeros.raw"
    path.write_bytes(header.encode() + values.astype("<c16").tobytes())

    node = rawfile.read(path)[0]["v(n)"]
    assert node.tobytes() == values[:, 1].tobytes()
    assert list(np.signbit(node.imag)) == [True, False]
    assert np.angle(node) == pytest.approx([-np.pi, np.pi])


def test_missing_vector_raises(written):
    with pytest.raises(RawFileError):
        rawfile.read(written / "binary.raw")[0]["v(c)"]


# MISSING OR DAMAGED FILES
def damaged(tmp_path, source, change):
    data = change(source.read_bytes())
    path = tmp_path / "damaged.raw"
    path.write_bytes(data)
    return path


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("cut", [1, 8, 200])
def test_truncated_binary_raises(written, tmp_path, cut):
    path = damaged(tmp_path, written / "binary.raw", lambda data: data[:-cut])
    with pytest.raises(RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("cut", [1, 4, 300])
def test_truncated_ascii_raises(written, tmp_path, cut):
    # A cut of 4 bytes ends the file inside a number that still parses
    path = damaged(tmp_path, written / "ascii.raw", lambda data: data.rstrip(b"\n")[:-cut])
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_binary_cut_in_header_raises(written, tmp_path):
    def change(data):
        second = data.index(b"Title:", 10)
        return data[:second + 60]
    with pytest.raises(RawFileError):
        rawfile.read(damaged(tmp_path, written / "binary.raw", change))


@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 3", b"No. Variables: x"),
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"No. Points: 3", b"No. Points: 0"),
    (b"Flags: complex", b"Flags: strange"),
    (b"\t1\tv(b)\tvoltage", b"\t1\tv(a)\tvoltage"),
    (b"\t2\ti(v1)", b"\t7\ti(v1)"),
    (b"Plotname: AC Analysis", b"Plotwhat: AC Analysis"),
])
def test_garbled_header_raises(written, tmp_path, old, new):
    for filetype in ("ascii", "binary"):
        source = written / f"{filetype}.raw"
        assert old in source.read_bytes()
        path = damaged(tmp_path, source, lambda data: data.replace(old, new, 1))
        with pytest.raises(RawFileError):
            rawfile.read(path)


@pytest.mark.parametrize("old, new", [
    (b" 1\t5.5", b" 2\t5.5"),
    (b"e+05,0.0", b"e+05;0.0"),
    (b"1.000000000000000e+00", b"1.0000z0000000000e+00"),
    (b"1.000000000000000e+00", b"nan"),
])
def test_garbled_ascii_values_raise(written, tmp_path, old, new):
    source = written / "ascii.raw"
    assert old in source.read_bytes()
    path = damaged(tmp_path, source, lambda data: data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_binary_nan_raises(written, tmp_path):
    def change(data):
        start = data.index(b"Binary:\n") + len(b"Binary:\n")
        return data[:start] + np.array([np.nan]).tobytes() + data[start + 8:]
    with pytest.raises(RawFileError):
        rawfile.read(damaged(tmp_path, written / "binary.raw", change))


def test_trailing_garbage_raises(written, tmp_path):
    path = damaged(tmp_path, written / "binary.raw", lambda data: data + b"\x00\x13junk\n")
    with pytest.raises(RawFileError):
        rawfile.read(path)
