import math

import numpy
import pytest

from madix import fit_testmode, iq, plan
from madix.errors import MeasurementError
from madix.testmode import features, predict_gain_db
from rawfiles import write_raw

LO_HZ = plan.LO_HZ[2]
RF_V = 4e-3
LO_V = 0.45


def grid(stop, step=10e-12):
    return numpy.arange(0, stop + step / 2, step)


def tones(time, frequencies, amplitude, phases):
    wave = numpy.zeros_like(time)
    for frequency, phase in zip(frequencies, phases):
        wave += amplitude * numpy.cos(2 * math.pi * frequency * time + phase)
    return wave


def split(wave, common=1.2):
    return common + wave / 2, common - wave / 2


def paths(time, lo_hz, if_tones, gain_i_db, gain_q_db, theta_deg=0.0, swapped=False):
    """rf pins and both if outputs for rf tones above the lo: Q leads I by 90 degrees plus theta."""
    phases = [0.7 * index for index in range(len(if_tones))]
    rf = tones(time, [lo_hz + tone for tone in if_tones], RF_V, phases)
    level_i, level_q = RF_V * 10 ** (gain_i_db / 20), RF_V * 10 ** (gain_q_db / 20)
    in_phase = tones(time, if_tones, level_i, [phase + 0.3 for phase in phases])
    lead = math.radians(90 + theta_deg) + (math.pi if swapped else 0.0)
    quadrature = tones(time, if_tones, level_q, [phase + 0.3 + lead for phase in phases])
    return rf, in_phase, quadrature


def outputs(rf, in_phase, quadrature):
    rfp, rfn = split(rf, 0.0)
    ifip, ifin = split(in_phase)
    ifqp, ifqn = split(quadrature)
    return {"v(ifip)": ifip, "v(ifin)": ifin, "v(ifqp)": ifqp, "v(ifqn)": ifqn, "v(rfp)": rfp, "v(rfn)": rfn}


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def irr_db(ratio, theta_deg):
    cosine = math.cos(math.radians(theta_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2))


# conversion gain over the channels

def function_folder(folder, gains, theta_deg=0.0, missing=None):
    """gains: {channel: (I gain, Q gain)} in dB."""
    time = grid(plan.SETTLE_S + plan.WINDOW_S)
    for channel, lo_hz in plan.LO_HZ.items():
        vectors = outputs(*paths(time, lo_hz, plan.IF_TONES_HZ, *gains[channel], theta_deg))
        vectors.pop(missing, None)
        write_raw(folder / f"iq_function_ch{channel}.raw", time, vectors)
    return folder


@pytest.mark.parametrize("low_path", ["i", "q"])
def test_function_takes_the_lower_path_in_both_orders(tmp_path, capsys, low_path):
    low, high = (5.2, 6.1) if low_path == "i" else (6.1, 5.2)
    iq.function(function_folder(tmp_path, {1: (6.3, 6.3), 2: (low, high), 3: (6.0, 6.0)}))
    found = figures(capsys.readouterr().out)
    assert found["cg_min_db"] == pytest.approx(5.2, abs=0.01)
    assert found[f"cg_{low_path}_ch2_db"] == pytest.approx(5.2, abs=0.01)
    assert found["cg_i_ch3_db"] == pytest.approx(6.0, abs=0.01)


def test_function_imbalance_and_phase_error_at_channel_2(tmp_path, capsys):
    iq.function(function_folder(tmp_path, {1: (6.0, 6.0), 2: (6.0, 6.3), 3: (6.0, 6.0)}, theta_deg=-1.5))
    found = figures(capsys.readouterr().out)
    assert found["imbalance_ch2_db"] == pytest.approx(0.3, abs=0.01)
    assert found["phase_error_ch2_deg"] == pytest.approx(-1.5, abs=0.05)


@pytest.mark.parametrize("missing", ["v(ifqn)", "v(rfp)"])
def test_function_with_a_missing_vector_fails(tmp_path, missing):
    with pytest.raises(MeasurementError):
        iq.function(function_folder(tmp_path, {channel: (6.0, 6.0) for channel in plan.LO_HZ}, missing=missing))


# image rejection and lo to if isolation

def isolation_folder(folder, ratio=1.0, theta_deg=0.0, swapped=False, leak_i=1e-4, leak_q=1e-4, missing=None,
                     if_tones=plan.IQ_IF_TONES_HZ):
    time = grid(plan.IQ_SETTLE_S + plan.IQ_WINDOW_S)
    rf, in_phase, quadrature = paths(time, LO_HZ, if_tones, 6.0, 6.0 + 20 * math.log10(ratio), theta_deg, swapped)
    in_phase += leak_i * numpy.cos(2 * math.pi * LO_HZ * time + 0.2)
    quadrature += leak_q * numpy.cos(2 * math.pi * LO_HZ * time + 1.1)
    vectors = outputs(rf, in_phase, quadrature)
    lo_i = LO_V * numpy.sin(2 * math.pi * LO_HZ * time)
    lo_q = LO_V * numpy.sin(2 * math.pi * LO_HZ * time - math.pi / 2)
    vectors["v(loip)"], vectors["v(loin)"] = split(lo_i, 0.0)
    vectors["v(loqp)"], vectors["v(loqn)"] = split(lo_q, 0.0)
    vectors.pop(missing, None)
    write_raw(folder / "iq_isolation.raw", time, vectors)
    return folder


def test_image_rejection_of_a_known_pair(tmp_path, capsys):
    ratio, theta = 10 ** (0.3 / 20), 2.0
    iq.isolation(isolation_folder(tmp_path, ratio, theta))
    found = figures(capsys.readouterr().out)
    assert found["irr_min_db"] == pytest.approx(irr_db(ratio, theta), abs=0.05)
    assert found["imbalance_db"] == pytest.approx(0.3, abs=0.005)
    assert found["phase_error_deg"] == pytest.approx(2.0, abs=0.02)
    assert 30 < found["irr_min_db"] < 34


def test_swapped_q_reads_as_the_image(tmp_path, capsys):
    iq.isolation(isolation_folder(tmp_path, 10 ** (0.3 / 20), 2.0, swapped=True))
    found = figures(capsys.readouterr().out)
    assert found["irr_min_db"] == pytest.approx(-irr_db(10 ** (0.3 / 20), 2.0), abs=0.05)
    assert abs(found["phase_error_deg"]) > 170


def test_q_lagging_i_reads_as_the_image(tmp_path, capsys):
    # a measurement that expected Q to lag would read this pair as a good one
    iq.isolation(isolation_folder(tmp_path, 1.0, -180.0 + 1.0))
    assert figures(capsys.readouterr().out)["irr_min_db"] < -30


@pytest.mark.parametrize("leaky", ["i", "q"])
def test_lo_if_isolation_takes_the_worse_path_in_both_orders(tmp_path, capsys, leaky):
    leaks = {"leak_i": 1e-4, "leak_q": 1e-4, f"leak_{leaky}": 1e-3}
    iq.isolation(isolation_folder(tmp_path, 1.001, 0.5, **leaks))
    found = figures(capsys.readouterr().out)
    # lo across the lo pins is 0.45 V peak, against 1 mV peak at the if pins
    assert found["lo_if_db"] == pytest.approx(20 * math.log10(0.45 / 1e-3), abs=0.05)
    assert found[f"lo_if_{leaky}_db"] == found["lo_if_db"]


def test_image_rejection_takes_the_worst_tone(tmp_path, capsys):
    iq.isolation(isolation_folder(tmp_path, 1.01, 1.0))
    found = figures(capsys.readouterr().out)
    tones = {name: value for name, value in found.items() if name.startswith("irr_") and name.endswith("mhz_db")}
    assert len(tones) == len(plan.IQ_IF_TONES_HZ)
    assert found["irr_min_db"] == min(tones.values())


@pytest.mark.parametrize("missing", ["v(ifqp)", "v(loqn)", "v(rfn)"])
def test_isolation_with_a_missing_vector_fails(tmp_path, missing):
    with pytest.raises(MeasurementError):
        iq.isolation(isolation_folder(tmp_path, missing=missing))


def test_isolation_without_the_tones_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no rf tone"):
        iq.isolation(isolation_folder(tmp_path, 1.001, 0.5, if_tones=()))


def test_isolation_with_a_garbled_raw_fails(tmp_path):
    (tmp_path / "iq_isolation.raw").write_bytes(b"Title: cut short\nNo. Variables: 3\n")
    with pytest.raises(MeasurementError):
        iq.isolation(tmp_path)


# test prediction through qsel

READINGS = {"i": (40.0, 1.36), "q": (40.5, 1.355)}


def prediction_folder(folder, gains, readings=READINGS, log=None):
    time = grid(plan.SETTLE_S + plan.WINDOW_S)
    write_raw(folder / "iq_testmode.raw", time, outputs(*paths(time, LO_HZ, plan.IF_TONES_HZ, *gains)))
    if log is None:
        log = "".join(f"i_rep_{path}_ua = {replica}\nv_cm_{path}_v = {common}\n" for path, (replica, common) in readings.items())
    (folder / "run.log").write_text(log)
    return folder


@pytest.mark.parametrize("off_path", ["i", "q"])
def test_prediction_error_of_the_worse_path_in_both_orders(tmp_path, capsys, monkeypatch, off_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    predicted = {path: predict_gain_db(replica * 1e-6, common, 1.8, 27.0, iq.CONSTANTS)
                 for path, (replica, common) in READINGS.items()}
    gains = {path: predicted[path] - 0.2 for path in READINGS}
    gains[off_path] = predicted[off_path] + 0.9
    iq.testmode(prediction_folder(tmp_path, (gains["i"], gains["q"])))
    found = figures(capsys.readouterr().out)
    assert found["cg_error_db"] == pytest.approx(0.9, abs=0.01)
    assert found[f"cg_error_{off_path}_db"] == found["cg_error_db"]
    assert found["predicted_q_db"] == pytest.approx(predicted["q"], abs=1e-4)


@pytest.mark.parametrize("log", ["i_rep_i_ua = 40\nv_cm_i_v = 1.36\ni_rep_q_ua = 40\n",
                                 "i_rep_i_ua = 40\nv_cm_i_v = 1.36\ni_rep_q_ua = x\nv_cm_q_v = 1.36\n",
                                 "i_rep_i_ua = 40\nv_cm_i_v = 1.9\ni_rep_q_ua = 40\nv_cm_q_v = 1.36\n"])
def test_prediction_with_a_missing_or_garbled_reading_fails(tmp_path, monkeypatch, log):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasurementError):
        iq.testmode(prediction_folder(tmp_path, (6.0, 6.0), log=log))


# constants of the half-scale core

def test_iq_constants_fit_the_form():
    assert len(iq.CONSTANTS) == len(features(240e-6, 1.4, 1.8, 27.0)[1])
    assert fit_testmode.frozen_constants(fit_testmode.DESIGNS["madix_iq"]) == iq.CONSTANTS


def test_iq_fit_writes_its_own_file():
    designs = fit_testmode.DESIGNS
    assert designs["madix_iq"].output != designs["madix"].output
    assert set(designs["madix_iq"].paths) == {"i", "q"}


@pytest.mark.parametrize("point", ["nowhere", "tt@temp", "tt@vdd=1.62x"])
def test_iq_fit_point_that_cannot_run_fails(point, tmp_path):
    with pytest.raises(MeasurementError):
        fit_testmode.simulate(point, tmp_path, fit_testmode.DESIGNS["madix_iq"])
