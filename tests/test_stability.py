import math
from pathlib import Path

import numpy
import pytest

from madix.errors import MeasurementError
from madix.stability import BREAKS, Margin, loop_gain, loop_margin, probed_netlist, worst_margin

FREQUENCY = numpy.logspace(3, 10, 281)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_margin_matches_closed_form():
    gain, first, second = 1000.0, 1e5, 2e8
    # |T| = 1 solves a quadratic in f squared
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    square = (-b + math.sqrt(b * b - 4 * c / (first * second) ** 2)) / (2 / (first * second) ** 2)
    ugf = math.sqrt(square)
    pm = 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))

    margin = loop_margin(FREQUENCY, two_pole(gain, first, second))
    assert margin.pm_deg == pytest.approx(pm, abs=0.2)
    assert margin.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert margin.dc_gain == pytest.approx(gain, rel=1e-3)
    assert margin.peak_gain == pytest.approx(gain, rel=1e-3)

    doubled = loop_margin(FREQUENCY, two_pole(2 * gain, first, second))
    assert doubled.pm_deg < pm - 5


def test_double_injection_returns_the_loop_gain():
    # a driver of gain a and output impedance zo into an input impedance zi
    s = 2j * math.pi * FREQUENCY
    a = -400 / (1 + s / 2e6)
    zo = 20e3 / (1 + s * 20e3 * 50e-15)
    zi = 1 / (1 / 1e6 + s * 1e-12)
    expected = -a * zi / (zi + zo)

    # 1 V in series: the load sees v, the driver end v - 1 at a v - zo v/zi
    load_voltage = 1 / (1 - a + zo / zi)
    # 1 A in shunt, shared by the load and the driver
    node = 1 / (1 / zi + (1 - a) / zo)
    load_current = node / zi

    gain = loop_gain(load_voltage, load_current)
    numpy.testing.assert_allclose(gain, expected, rtol=1e-9)
    assert gain[0].real > 0
    numpy.testing.assert_allclose(loop_gain(1 / (1 + a + zo / zi), 1 / (1 + (1 + a) * zi / zo)),
                                  a * zi / (zi + zo), rtol=1e-9)


def test_loop_below_unity_gives_peak_and_no_margin():
    margin = loop_margin(FREQUENCY, -two_pole(0.58, 1e7, 1e9))
    assert margin.pm_deg is None and margin.ugf_hz is None
    assert margin.dc_gain == pytest.approx(-0.58, rel=1e-3)
    assert margin.peak_gain == pytest.approx(0.58, rel=1e-3)
    with pytest.raises(MeasurementError):
        worst_margin({"gm_core": margin})


def test_positive_loop_above_unity_has_no_margin():
    assert loop_margin(FREQUENCY, -two_pole(2.0, 1e7, 1e9)).pm_deg == pytest.approx(0, abs=1)


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_worst_loop_in_both_orders(order):
    loops = {"wide": loop_margin(FREQUENCY, two_pole(100, 1e5, 1e9)),
             "narrow": loop_margin(FREQUENCY, two_pole(100, 1e5, 1e7)),
             "off": Margin(1e-9, 1e-6)}
    margins = {name: loops[name] for name in (*order, "off")}
    name, pm = worst_margin(margins)
    assert name == "narrow"
    assert pm == pytest.approx(loops["narrow"].pm_deg)
    assert loops["narrow"].pm_deg < loops["wide"].pm_deg - 20


@pytest.mark.parametrize("frequency, gain", [
    ([], []),
    (FREQUENCY[:3], [10, 5]),
    (FREQUENCY, numpy.where(FREQUENCY > 1e6, numpy.nan, two_pole(100, 1e5, 1e8))),
    (FREQUENCY[::-1], two_pole(100, 1e5, 1e8)),
    (FREQUENCY, two_pole(1e6, 1e5, 1e12)),
    (FREQUENCY[FREQUENCY > 1e6], two_pole(1e5, 1e4, 1e9)[FREQUENCY > 1e6]),
])
def test_bad_sweeps_fail(frequency, gain):
    with pytest.raises(MeasurementError):
        loop_margin(frequency, gain)


@pytest.mark.parametrize("voltage, current", [([], []), ([0.5, 0.5], [0.5]), ([0.5], [math.nan]), ([0.5], [-0.5])])
def test_bad_probe_readings_fail(voltage, current):
    with pytest.raises(MeasurementError):
        loop_gain(voltage, current)


def test_probe_goes_between_the_gate_and_its_net():
    cell = ".subckt bias vgb nbias vdd vss\nxm3 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2\n.ends bias\n"
    probed = probed_netlist(cell, [cut for cut in BREAKS if cut.loop == "gm_core"])
    assert "xm3 ngate pgate_gm_core vdd vdd" in probed
    assert "vloop_gm_core pgate_gm_core pgate dc 0 ac {vac_gm_core}" in probed
    with pytest.raises(MeasurementError):
        probed_netlist(cell, [cut for cut in BREAKS if cut.loop == "startup"])


# the drawn cells' merged extractions, built by make extract before the tests run
MERGED = Path(__file__).resolve().parent.parent / "build" / "merged"
DRAWN = ("mixer_core", "lo_pair", "lo_buffer", "if_buffer", "if_buffer_iq", "bias", "test_mux", "test_mux_iq", "pulldowns")


@pytest.mark.parametrize("cell", sorted({cut.cell for cut in BREAKS}))
def test_every_break_opens_in_the_merged_extraction(cell):
    path = MERGED / f"{cell}.spice"
    assert path.is_file(), f"no merged extraction {path}; run make extract first"
    breaks = [cut for cut in BREAKS if cut.cell == cell]
    probed = probed_netlist(path.read_text(), breaks)
    for cut in breaks:
        assert f"vloop_{cut.loop} {cut.gate}_{cut.loop} {cut.gate} " in probed


@pytest.mark.parametrize("cell", DRAWN)
def test_merged_extraction_names_every_net(cell):
    path = MERGED / f"{cell}.spice"
    assert path.is_file(), f"no merged extraction {path}; run make extract first"
    nets = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() in "xc" and not line.startswith("*"):
            nets.update(field for field in fields[1:] if "=" not in field and not field.startswith("sky130"))
    unnamed = sorted(net for net in nets if "#" in net or net.startswith("net_") or net[:2] == "a_")
    assert not unnamed, f"{cell} has unlabelled nets: {unnamed[:5]}"
