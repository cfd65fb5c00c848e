# ---------------------------------------------------------------------------
# modelfit.py   model parameters from block runs
# ---------------------------------------------------------------------------
import math

import numpy as np

from .ngspice import MeasureError, read_values

BOLTZMANN_OVER_Q = 8.617333e-5
KELVIN = 273.15


def parse_values(text, what):
    """The 'name = number' lines of a run, which must hold at least one."""
    values = read_values(text)
    if not values:
        raise MeasureError(f"{what}: no figures printed")
    return values


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def inversion_factor(current, specific):
    """EKV's gm over its weak-inversion value, 2 / (1 + sqrt(1 + 4 IC))."""
    return 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(current) / specific))


def fitted_gm(current, units, slope, specific, temp_c):
    """gm = units I / (n UT) * 2 / (1 + sqrt(1 + 4 I / Is)), the law that the fits use."""
    return units * np.asarray(current) * inversion_factor(current, specific) / (slope * thermal_voltage(temp_c))


def _check(currents, gms):
    currents = np.asarray(currents, dtype=float)
    gms = np.asarray(gms, dtype=float)
    if currents.shape != gms.shape or len(currents) < 3:
        raise MeasureError("fit: needs three or more points of current and gm")
    if np.any(currents <= 0) or np.any(gms <= 0) or not np.all(np.isfinite(currents + gms)):
        raise MeasureError("fit: currents and gm must be positive numbers")
    return currents, gms


def fit_slope_and_specific_current(currents, gms, units, temp_c):
    """Slope factor and specific current of gm = units I / (n UT) * 2 / (1 + sqrt(1 + 4 I / Is)).

    For a given Is the best 1/n is linear, so Is is searched on a log grid
    and then refined. Returns n, Is and the largest relative error.
    """
    currents, gms = _check(currents, gms)
    ut = thermal_voltage(temp_c)

    def solve(specific):
        basis = units * currents * inversion_factor(currents, specific) / ut
        inverse_slope = float(np.sum(gms * basis) / np.sum(basis * basis))
        error = float(np.sum((gms - inverse_slope * basis) ** 2))
        return error, 1.0 / inverse_slope

    grid = np.logspace(-11, -4, 701)
    errors = [solve(specific)[0] for specific in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError("fit: specific current at the edge of its search range")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    for _ in range(80):
        first = low + (high - low) * 0.382
        second = low + (high - low) * 0.618
        if solve(math.exp(first))[0] < solve(math.exp(second))[0]:
            high = second
        else:
            low = first
    specific = math.exp((low + high) / 2)
    slope = solve(specific)[1]
    fitted = fitted_gm(currents, units, slope, specific, temp_c)
    residue = float(np.max(np.abs(fitted / gms - 1)))
    return slope, specific, residue


def fit_temperature_coefficient(points, units, slope, specific, fit_temp_c):
    """Relative change of the slope factor a kelvin, from (temp, current, gm) points.

    The specific current follows the square root of T, as in the model.
    """
    if not points:
        raise MeasureError("fit: no points away from the fit temperature")
    steps, changes = [], []
    for temp_c, current, gm in points:
        if current <= 0 or gm <= 0:
            raise MeasureError("fit: currents and gm must be positive numbers")
        if temp_c == fit_temp_c:
            raise MeasureError("fit: a temperature point equals the fit temperature")
        scaled = specific * math.sqrt((temp_c + KELVIN) / (fit_temp_c + KELVIN))
        slope_there = units * current * float(inversion_factor(current, scaled)) / (thermal_voltage(temp_c) * gm)
        steps.append(temp_c - fit_temp_c)
        changes.append(slope_there / slope - 1)
    steps, changes = np.array(steps), np.array(changes)
    return float(np.sum(steps * changes) / np.sum(steps * steps))
