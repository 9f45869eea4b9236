import math
import re
import shutil
import subprocess

import numpy
import pytest

from madix import rawfile
from madix.errors import MeasurementError

# divider into a capacitor: 0.75 V final value, 750 ns time constant
GAIN = 0.75
TAU = 750e-9

DECK = """\
rc divider for the raw file reader
vin in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 3k
c1 out 0 1n
.ic v(out)=0
.control
set num_threads=1
set filetype=binary
tran 5n 4u 0 5n uic
write tran.binary.raw v(out) i(vin)
ac lin 5 10k 1meg
write ac.binary.raw v(out)
dc vin 0 2 0.5
write dc.binary.raw v(out)
write multi.binary.raw tran1.v(out) dc1.v(out)
set filetype=ascii
setplot tran1
write tran.ascii.raw v(out) i(vin)
setplot ac1
write ac.ascii.raw v(out)
setplot dc1
write dc.ascii.raw v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


FORMATS = ["binary", "ascii"]


@pytest.mark.parametrize("kind", FORMATS)
def test_transient_step(raws, kind):
    data = rawfile.read(raws / f"tran.{kind}.raw")
    assert list(data) == ["time", "v(out)", "i(vin)"]
    time = data["time"]
    assert time[-1] == pytest.approx(4e-6)
    for at in (0.2e-6, TAU, 2e-6, 4e-6):
        expected = GAIN * (1 - math.exp(-at / TAU))
        assert numpy.interp(at, time, data["v(out)"]) == pytest.approx(expected, abs=1e-3)

    # the source sinks the current that r1 draws from it
    expected = -(1 - GAIN * (1 - math.exp(-4e-6 / TAU))) / 1e3
    assert data["i(vin)"][-1] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("kind", FORMATS)
def test_ac_complex(raws, kind):
    data = rawfile.read(raws / f"ac.{kind}.raw", names=["frequency", "V(OUT)"])
    assert list(data) == ["frequency", "v(out)"]
    assert numpy.iscomplexobj(data["v(out)"])
    frequency = data["frequency"].real
    expected = GAIN / (1 + 2j * math.pi * frequency * TAU)
    assert numpy.allclose(data["v(out)"], expected, rtol=1e-6)


@pytest.mark.parametrize("kind", FORMATS)
def test_dc_sweep(raws, kind):
    data = rawfile.read(raws / f"dc.{kind}.raw", names="v(out)")
    assert list(data) == ["v(out)"]
    assert numpy.allclose(data["v(out)"], GAIN * numpy.arange(5) * 0.5, atol=1e-9)


def test_plot_index(raws):
    with pytest.raises(MeasurementError, match="plot index"):
        rawfile.read(raws / "multi.binary.raw")
    second = rawfile.read(raws / "multi.binary.raw", plot=1)
    assert second["v(dc1.v(out))"][-1] == pytest.approx(2 * GAIN)
    with pytest.raises(MeasurementError, match="no plot"):
        rawfile.read(raws / "multi.binary.raw", plot=2)


# damaged output

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasurementError, match="empty"):
        rawfile.read(path)


def damaged(raws, tmp_path, source, change):
    path = tmp_path / source
    path.write_bytes(change((raws / source).read_bytes()))
    return path


@pytest.mark.parametrize("kind", FORMATS)
def test_header_cut_short(raws, tmp_path, kind):
    path = damaged(raws, tmp_path, f"tran.{kind}.raw",
                   lambda content: content[:content.index(b"Variables:") + 16])
    with pytest.raises(MeasurementError, match="header cut short"):
        rawfile.read(path)


def test_binary_cut_short(raws, tmp_path):
    path = damaged(raws, tmp_path, "tran.binary.raw", lambda content: content[:-8])
    with pytest.raises(MeasurementError, match="cut short"):
        rawfile.read(path)


def test_ascii_cut_short(raws, tmp_path):
    # drop the last point at a line boundary, so that no value is left half written
    path = damaged(raws, tmp_path, "tran.ascii.raw",
                   lambda content: content[:content.rstrip().rindex(b"\n\n") + 2])
    with pytest.raises(MeasurementError, match="points need"):
        rawfile.read(path)


@pytest.mark.parametrize("kind", FORMATS)
def test_point_count_too_high(raws, tmp_path, kind):
    path = damaged(raws, tmp_path, f"dc.{kind}.raw",
                   lambda content: content.replace(b"No. Points: 5", b"No. Points: 6"))
    with pytest.raises(MeasurementError, match="cut short|points need"):
        rawfile.read(path)


@pytest.mark.parametrize("kind", FORMATS)
def test_point_count_too_low(raws, tmp_path, kind):
    path = damaged(raws, tmp_path, f"dc.{kind}.raw",
                   lambda content: content.replace(b"No. Points: 5", b"No. Points: 4"))
    with pytest.raises(MeasurementError, match="runs past|points need"):
        rawfile.read(path)


def test_no_points(raws, tmp_path):
    path = damaged(raws, tmp_path, "dc.ascii.raw",
                   lambda content: content[:content.index(b"Values:")].replace(
                       b"No. Points: 5", b"No. Points: 0") + b"Values:\n")
    with pytest.raises(MeasurementError, match="no points"):
        rawfile.read(path)


def test_unknown_header(raws, tmp_path):
    path = damaged(raws, tmp_path, "dc.binary.raw",
                   lambda content: content.replace(b"Flags:", b"Shape: 3\nFlags:", 1))
    with pytest.raises(MeasurementError, match="unknown header"):
        rawfile.read(path)


def test_missing_vector(raws):
    with pytest.raises(MeasurementError, match="no vector v\\(in\\)"):
        rawfile.read(raws / "tran.binary.raw", names=["time", "v(in)"])


@pytest.mark.parametrize("text", [b"n/a", b"0.5O", b"nan", b"inf"])
def test_text_in_place_of_number(raws, tmp_path, text):
    path = damaged(raws, tmp_path, "dc.ascii.raw",
                   lambda content: re.sub(rb"\S+(\s*)$", text + rb"\1", content))
    with pytest.raises(MeasurementError, match="not a number|non-finite"):
        rawfile.read(path)


def test_non_finite_binary(raws, tmp_path):
    path = damaged(raws, tmp_path, "dc.binary.raw",
                   lambda content: content[:-8] + numpy.array([numpy.nan], "<f8").tobytes())
    with pytest.raises(MeasurementError, match="non-finite"):
        rawfile.read(path)
