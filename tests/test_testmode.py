import math

import pytest

from madix import fit_testmode, testmode
from madix.errors import MeasurementError
from madix.testmode import features, predict_gain_db

PLAIN = (0.0, 0.0, 0.0)


def test_prediction_known_answer():
    # 0.4 V of headroom at the reference current, room temperature and 1.8 V, with a 14 dB offset
    predicted = predict_gain_db(240e-6, 1.4, 1.8, 27.0, (14.0, -1.0, 2.0))
    assert predicted == pytest.approx(14.0 + 20 * math.log10(0.4), abs=1e-9)
    assert predicted == pytest.approx(6.0412, abs=1e-4)


def test_prediction_weight_of_headroom():
    # one held tail current in each load, so doubling vdd - v_cm adds 6 dB and never 12 or -6
    low = predict_gain_db(240e-6, 1.6, 1.8, 27.0, PLAIN)
    high = predict_gain_db(240e-6, 1.4, 1.8, 27.0, PLAIN)
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_prediction_weight_of_replica_current():
    # gm/I of the switch at its held density, -10 dB a decade and inside the weak-inversion to square-law range
    base = predict_gain_db(240e-6, 1.4, 1.8, 27.0, PLAIN)
    tenfold = predict_gain_db(2.4e-3, 1.4, 1.8, 27.0, PLAIN)
    assert tenfold - base == pytest.approx(-10.0, abs=1e-9)
    assert -10.0 <= testmode.DENSITY_DB_PER_DECADE <= 0.0


def test_prediction_fitted_terms():
    base = predict_gain_db(240e-6, 1.4, 1.8, 27.0, PLAIN)
    hot = predict_gain_db(240e-6, 1.4, 1.8, 85.0, (0.0, -1.0, 0.0))
    assert hot - base == pytest.approx(-20 * math.log10(358.15 / 300.15), abs=1e-9)
    high = predict_gain_db(240e-6, 1.4 + 0.18, 1.98, 27.0, (0.0, 0.0, 2.0))
    assert high - base == pytest.approx(2.0 * 0.18, abs=1e-9)


def test_features_at_the_reference_point():
    known, terms = features(240e-6, 1.4, 1.8, 27.0)
    assert known == pytest.approx(20 * math.log10(0.4), abs=1e-9)
    assert terms == pytest.approx([1.0, 0.0, 0.0], abs=1e-12)


@pytest.mark.parametrize("reading", [(0.0, 1.4, 1.8, 27.0), (-1e-6, 1.4, 1.8, 27.0), (float("nan"), 1.4, 1.8, 27.0),
                                     (float("inf"), 1.4, 1.8, 27.0), (240e-6, 1.8, 1.8, 27.0), (240e-6, 1.9, 1.8, 27.0),
                                     (240e-6, float("nan"), 1.8, 27.0), (240e-6, 1.4, float("nan"), 27.0),
                                     (240e-6, 1.4, 1.8, float("nan")), (240e-6, 1.4, 1.8, -300.0)])
def test_prediction_rejects_impossible_readings(reading):
    with pytest.raises(MeasurementError):
        predict_gain_db(*reading)


@pytest.mark.parametrize("constants", [(1.0, 0.0), (1.0, 0.0, 0.0, 0.0), (14.5038, -2.04619, 26.7832, -1.05351, 2.28501)])
def test_prediction_with_constants_of_another_form_fails(constants):
    with pytest.raises(MeasurementError):
        predict_gain_db(240e-6, 1.4, 1.8, 27.0, constants)


def test_prediction_with_nan_constant_fails():
    with pytest.raises(MeasurementError):
        predict_gain_db(240e-6, 1.4, 1.8, 27.0, (float("nan"), 0.0, 0.0))


def test_committed_constants_fit_the_form():
    assert len(testmode.CONSTANTS) == len(features(240e-6, 1.4, 1.8, 27.0)[1])
    assert math.isfinite(predict_gain_db(240e-6, 1.4, 1.8, 27.0))


def synthetic_runs(constants):
    points = [(240e-6, 1.40, 1.8, 27.0), (200e-6, 1.30, 1.62, -40.0), (280e-6, 1.25, 1.62, 85.0),
              (260e-6, 1.60, 1.98, -40.0), (230e-6, 1.45, 1.98, 85.0)]
    return [{"point": f"p{index}", "i_rep_ua": replica * 1e6, "v_cm_v": common_mode, "vdd": vdd, "temp": temperature,
             "cg_db": predict_gain_db(replica, common_mode, vdd, temperature, constants)}
            for index, (replica, common_mode, vdd, temperature) in enumerate(points)]


def test_fit_recovers_known_constants():
    constants = (14.2, -0.8, 2.5)
    assert fit_testmode.fit(synthetic_runs(constants)) == pytest.approx(constants, abs=1e-9)


def test_fit_with_too_few_points_fails():
    with pytest.raises(MeasurementError):
        fit_testmode.fit(synthetic_runs((14.2, -0.8, 2.5))[:3])


def test_fit_at_one_temperature_and_supply_fails():
    runs = synthetic_runs((14.2, -0.8, 2.5))
    for run in runs:
        run["temp"], run["vdd"] = 27.0, 1.8
    with pytest.raises(MeasurementError):
        fit_testmode.fit(runs)


@pytest.mark.parametrize("point", ["nowhere", "tt@temp", "tt@cload=1p", "tt@vdd=1.62x"])
def test_fit_point_that_cannot_run_fails(point, tmp_path):
    with pytest.raises(MeasurementError):
        fit_testmode.simulate(point, tmp_path)
