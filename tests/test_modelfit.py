# ---------------------------------------------------------------------------
# test_modelfit.py   fits behind the model's parameters
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure.modelfit import (fit_slope_and_specific_current, fit_temperature_coefficient,
                              inversion_factor, parse_values, thermal_voltage)
from measure.ngspice import MeasureError

UNITS = 8
CURRENTS = np.array([20e-9, 30e-9, 40e-9, 50e-9, 60e-9])


def synthetic_gm(currents, slope, specific, temp_c=27.0):
    return UNITS * currents * inversion_factor(currents, specific) / (slope * thermal_voltage(temp_c))


@pytest.mark.parametrize("slope, specific", [(0.77, 4.8e-7), (1.3, 2.0e-8), (0.6, 5.0e-6)])
def test_fit_recovers_known_slope_and_specific_current(slope, specific):
    fitted_slope, fitted_specific, residue = fit_slope_and_specific_current(
        CURRENTS, synthetic_gm(CURRENTS, slope, specific), UNITS, 27.0)
    assert fitted_slope == pytest.approx(slope, rel=1e-3)
    assert fitted_specific == pytest.approx(specific, rel=1e-2)
    assert residue < 1e-4


def test_fit_sees_gm_doubled():
    slope, _, _ = fit_slope_and_specific_current(CURRENTS, 2 * synthetic_gm(CURRENTS, 0.77, 4.8e-7), UNITS, 27.0)
    assert slope == pytest.approx(0.77 / 2, rel=1e-3)


def test_fit_follows_temperature_of_the_thermal_voltage():
    gms = synthetic_gm(CURRENTS, 0.77, 4.8e-7, temp_c=-40.0)
    slope, _, _ = fit_slope_and_specific_current(CURRENTS, gms, UNITS, -40.0)
    assert slope == pytest.approx(0.77, rel=1e-3)
    wrong, _, _ = fit_slope_and_specific_current(CURRENTS, gms, UNITS, 27.0)
    assert wrong == pytest.approx(0.77 * 233.15 / 300.15, rel=1e-3)


def test_fit_reports_a_poor_fit():
    gms = synthetic_gm(CURRENTS, 0.77, 4.8e-7)
    gms[2] *= 1.05
    _, _, residue = fit_slope_and_specific_current(CURRENTS, gms, UNITS, 27.0)
    assert 0.01 < residue < 0.05


@pytest.mark.parametrize("currents, gms", [
    ([20e-9, 30e-9], [1e-5, 2e-5]),
    ([20e-9, -30e-9, 40e-9], [1e-5, 2e-5, 3e-5]),
    ([20e-9, 30e-9, 40e-9], [1e-5, float("nan"), 3e-5]),
    ([20e-9, 30e-9, 40e-9], [1e-5, 2e-5]),
])
def test_fit_refuses_bad_points(currents, gms):
    with pytest.raises(MeasureError):
        fit_slope_and_specific_current(currents, gms, UNITS, 27.0)


@pytest.mark.parametrize("coefficient", [-2e-3, 1.5e-3])
def test_temperature_coefficient_known_answer_both_signs(coefficient):
    slope, specific, fit_temp = 0.77, 4.8e-7, 27.0
    points = []
    for temp in (-40.0, 85.0):
        scaled = specific * np.sqrt((temp + 273.15) / (fit_temp + 273.15))
        slope_there = slope * (1 + coefficient * (temp - fit_temp))
        current = 41e-9 * (temp + 273.15) / 300.15
        gm = UNITS * current * float(inversion_factor(current, scaled)) / (slope_there * thermal_voltage(temp))
        points.append((temp, current, gm))
    assert fit_temperature_coefficient(points, UNITS, slope, specific, fit_temp) == pytest.approx(coefficient, rel=1e-6)
    assert fit_temperature_coefficient(points[::-1], UNITS, slope, specific, fit_temp) == pytest.approx(coefficient, rel=1e-6)


def test_temperature_coefficient_refuses_no_points_and_the_fit_temperature():
    with pytest.raises(MeasureError):
        fit_temperature_coefficient([], UNITS, 0.77, 4.8e-7, 27.0)
    with pytest.raises(MeasureError):
        fit_temperature_coefficient([(27.0, 4e-8, 1.5e-5)], UNITS, 0.77, 4.8e-7, 27.0)


def test_parse_values_needs_a_figure():
    assert parse_values("fc_khz = 105.9\nnoise\n", "run") == {"fc_khz": 105.9}
    with pytest.raises(MeasureError):
        parse_values("simulation ended\n", "run")
