import math

import numpy
import pytest

from madix import measure, plan, post
from madix.errors import MeasurementError
from rawfiles import write_raw

LO_HZ = plan.LO_HZ[2]
START = plan.SETTLE_S
STOP = plan.SETTLE_S + plan.WINDOW_S


def grid(step=5e-12, stop=STOP):
    return numpy.arange(0, stop + step / 2, step)


def mixer_output(time, gains_db, amplitude=2e-3):
    """A differential rf pin voltage with one tone above the lo for each if tone, and the if tones scaled by gains_db."""
    rf = numpy.zeros_like(time)
    intermediate = numpy.zeros_like(time)
    for index, (tone, gain) in enumerate(zip(plan.IF_TONES_HZ, gains_db)):
        phase = 0.7 * index
        rf += amplitude * numpy.cos(2 * math.pi * (LO_HZ + tone) * time + phase)
        intermediate += amplitude * 10 ** (gain / 20) * numpy.cos(2 * math.pi * tone * time - phase)
    return rf, intermediate


def test_known_conversion_gain_comes_back():
    time = grid()
    gains = [6.0, 5.5, 5.0, 4.5, 3.0]
    rf, intermediate = mixer_output(time, gains)
    measured = measure.conversion_gains(time, rf, intermediate, LO_HZ, plan.IF_TONES_HZ, START, STOP)
    for tone, gain in zip(plan.IF_TONES_HZ, gains):
        assert measured[tone] == pytest.approx(gain, abs=0.05)


def test_factor_of_two_and_sign_are_seen():
    time = grid()
    rf, intermediate = mixer_output(time, [0.0] * 5)
    doubled = measure.conversion_gains(time, rf, 2 * intermediate, LO_HZ, plan.IF_TONES_HZ, START, STOP)
    assert min(doubled.values()) == pytest.approx(20 * math.log10(2), abs=0.05)
    # a swapped if pair gives the same magnitude, so the gain must not depend on the sign of the output
    swapped = measure.conversion_gains(time, rf, -intermediate, LO_HZ, plan.IF_TONES_HZ, START, STOP)
    assert min(swapped.values()) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("gains", [[2.0, 6.0, 6.0, 6.0, 6.0], [6.0, 6.0, 6.0, 6.0, 2.0]])
def test_lowest_gain_in_both_orders(gains):
    time = grid()
    rf, intermediate = mixer_output(time, gains)
    tone, gain = measure.lowest_gain(measure.conversion_gains(time, rf, intermediate, LO_HZ, plan.IF_TONES_HZ, START, STOP))
    assert gain == pytest.approx(2.0, abs=0.05)
    assert tone == plan.IF_TONES_HZ[gains.index(2.0)]


def test_missing_rf_tone_fails():
    time = grid()
    _, intermediate = mixer_output(time, [6.0] * 5)
    with pytest.raises(MeasurementError):
        measure.conversion_gains(time, numpy.zeros_like(time), intermediate, LO_HZ, plan.IF_TONES_HZ, START, STOP)


def reflected(time, load_ohm, tones, source_ohm=50.0):
    """Pin and source voltages of two sources of source_ohm in antiphase driving a resistive load of load_ohm a side."""
    source = sum(numpy.cos(2 * math.pi * tone * time + 0.3 * index) for index, tone in enumerate(tones)) * 1e-3
    pin = source * load_ohm / (load_ohm + source_ohm)
    return source, pin, -source, -pin


@pytest.mark.parametrize("load_ohm", [25.0, 100.0])
def test_known_return_loss(load_ohm):
    tones = plan.MATCH_TONES_HZ[:4]
    time = numpy.linspace(0, 80e-9, 26667)
    losses = measure.return_losses(time, *reflected(time, load_ohm, tones), tones, 30e-9, 80e-9)
    # 25 or 100 ohm against 50 gives a reflection of 1/3 either way
    for loss in losses.values():
        assert loss == pytest.approx(-20 * math.log10(1 / 3), abs=0.05)


@pytest.mark.parametrize("load_ohm", [50.0, 200.0])
def test_known_return_loss_in_200_ohm(load_ohm):
    tones = plan.MATCH_TONES_HZ[:4]
    time = numpy.linspace(0, 80e-9, 26667)
    waves = reflected(time, load_ohm, tones, source_ohm=100.0)
    losses = measure.return_losses(time, *waves, tones, 30e-9, 80e-9, reference=200.0)
    for loss in losses.values():
        assert loss == pytest.approx(-20 * math.log10(1 / 3), abs=0.05)


def match_folder(folder, load_ohm, source_ohm):
    time = numpy.linspace(0, 80e-9, 26667)
    source_p, pin_p, source_n, pin_n = reflected(time, load_ohm, plan.MATCH_TONES_HZ, source_ohm)
    write_raw(folder / "match.raw", time, {"v(srfp)": source_p, "v(srfn)": source_n, "v(rfp)": pin_p, "v(rfn)": pin_n})
    (folder / "run.log").write_text("Total analysis time (seconds) = 2\n")
    return folder


def test_post_match_reads_in_the_reference_of_its_sources(monkeypatch, tmp_path, capsys):
    # 150 ohm a side from 100 ohm sources is 300 ohm in 200 ohm, a reflection of 1/5
    monkeypatch.setenv("SIGNOFF_DIR", str(match_folder(tmp_path, 150.0, 100.0)))
    post.main(["match"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["rl_min_db"]) == pytest.approx(-20 * math.log10(1 / 5), abs=0.05)


def test_matched_load_has_no_finite_return_loss():
    tones = plan.MATCH_TONES_HZ[:2]
    time = numpy.linspace(0, 80e-9, 26667)
    with pytest.raises(MeasurementError):
        measure.return_losses(time, *reflected(time, 50.0, tones), tones, 30e-9, 80e-9)


def test_cpu_seconds_reads_the_last_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.5\nstuff\nTotal analysis time (seconds) = 4.25\n")
    assert measure.cpu_seconds(log) == 4.25


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = nan\n", "Total analysis time (seconds) = -3\n"])
def test_cpu_seconds_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises((MeasurementError, ValueError)):
        measure.cpu_seconds(log)


def test_cpu_seconds_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.cpu_seconds(tmp_path / "run.log")


def test_logged_value_once(tmp_path):
    (tmp_path / "run.log").write_text("v_cm_v = 1.4369\ni_rep_ua = 120.89\n")
    assert post.logged(tmp_path, "v_cm_v") == pytest.approx(1.4369)


@pytest.mark.parametrize("text", ["", "v_cm_v = 1.2\nv_cm_v = 1.3\n", "v_cm_v = abc\n", "v_cm_v = nan\n"])
def test_logged_value_garbled_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasurementError):
        post.logged(tmp_path, "v_cm_v")


def test_post_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        post.main(["gain"])


def test_post_with_missing_raw_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    with pytest.raises(MeasurementError):
        post.main(["gain"])


def test_post_unknown_bench_fails():
    with pytest.raises(MeasurementError):
        post.main(["nothing"])
