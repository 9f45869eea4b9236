import io
import math

import pytest

from madix import figures
from madix.errors import MeasurementError


def test_db20():
    assert figures.db20(10) == pytest.approx(20.0)
    assert figures.db20(0.5) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("ratio", [0, -1, math.nan, math.inf, "x"])
def test_db20_rejects(ratio):
    with pytest.raises(MeasurementError):
        figures.db20(ratio)


def test_emit():
    out = io.StringIO()
    figures.emit("conversion_gain_db", 12.3456789, out=out)
    figures.emit("iip3_dbm", -1.5e-7, out=out)
    assert out.getvalue() == "conversion_gain_db = 12.3457\niip3_dbm = -1.5e-07\n"


def test_emit_default_stdout(capsys):
    figures.emit("nf_db", 9)
    assert capsys.readouterr().out == "nf_db = 9\n"


@pytest.mark.parametrize("name, value", [
    ("gain_db", math.nan), ("gain_db", -math.inf), ("gain db", 1.0), ("1gain", 1.0),
    ("gain-db", 1.0), ("", 1.0),
])
def test_emit_rejects(name, value):
    out = io.StringIO()
    with pytest.raises(MeasurementError):
        figures.emit(name, value, out=out)
    assert out.getvalue() == ""


@pytest.mark.parametrize("pairs", [
    [("tt", 12.0), ("ss", 9.5), ("ff", 13.0)],
    [("ss", 9.5), ("tt", 12.0), ("ff", 13.0)],
    [("tt", 12.0), ("ff", 13.0), ("ss", 9.5)],
])
def test_worst_lowest(pairs):
    assert figures.worst(pairs) == ("ss", 9.5)
    assert figures.worst(dict(pairs)) == ("ss", 9.5)


@pytest.mark.parametrize("pairs", [
    [("tt", 12.0), ("ss", 9.5), ("ff", 13.0)],
    [("ff", 13.0), ("tt", 12.0), ("ss", 9.5)],
    [("tt", 12.0), ("ss", 9.5), ("ff", 13.0)][::-1],
])
def test_worst_highest(pairs):
    assert figures.worst(pairs, lowest=False) == ("ff", 13.0)
    assert figures.worst(dict(pairs), lowest=False) == ("ff", 13.0)


@pytest.mark.parametrize("values", [[], {}, [("tt", 1.0), ("ss", math.nan)], {"ff": math.inf}])
def test_worst_rejects(values):
    with pytest.raises(MeasurementError):
        figures.worst(values)
