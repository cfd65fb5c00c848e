# ---------------------------------------------------------------------------
# figures.py   filter, spectrum, noise and timing figures
# ---------------------------------------------------------------------------
import numpy as np

from .ngspice import MeasureError


def _check_sweep(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError(f"{what}: sweep and values differ in length or are too short")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: sweep is not increasing")
    return x, y


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------
def magnitude_db(response):
    return 20 * np.log10(np.abs(np.asarray(response)))


def gain_at(freq, gain_db, at_hz):
    """Gain in dB at one frequency, interpolated on a log frequency axis."""
    freq, gain_db = _check_sweep(freq, gain_db, "gain")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"gain: {at_hz:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at_hz), np.log10(freq), gain_db))


def cutoff(freq, gain_db, reference_hz):
    """The -3 dB frequency of a low-pass: first fall 3 dB below the gain at reference_hz."""
    freq, gain_db = _check_sweep(freq, gain_db, "cutoff")
    level = gain_at(freq, gain_db, reference_hz) - 3.0
    start = np.searchsorted(freq, reference_hz)
    for index in range(max(start, 1), len(freq)):
        if gain_db[index - 1] >= level > gain_db[index]:
            logs = np.log10(freq[index - 1:index + 1])
            fraction = (gain_db[index - 1] - level) / (gain_db[index - 1] - gain_db[index])
            return float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))
    raise MeasureError("cutoff: the gain never falls 3 dB below its passband value")


def phase_margin(freq, loop_gain):
    """Phase margin in degrees of a negative-feedback loop from its complex return ratio.

    The return ratio is positive at low frequency. Where the magnitude crosses 1 more
    than once, the smallest margin is returned.
    """
    freq, loop_gain = _check_sweep(freq, loop_gain, "phase margin")
    if not np.iscomplexobj(loop_gain):
        raise MeasureError("phase margin: the loop gain must be complex")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("phase margin: loop gain is below 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError("phase margin: the loop gain is not positive at low frequency, so the loop is not negative feedback")
    margins = []
    for index in range(1, len(freq)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            logs = np.log10(magnitude[index - 1:index + 1])
            fraction = logs[0] / (logs[0] - logs[1])
            crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            margins.append(180 + crossing)
    if not margins:
        raise MeasureError("phase margin: loop gain never falls through 1")
    return float(min(margins))


def band_phase_margin(freq, loop_gain):
    """Phase margin of a loop whose gain may also rise through 1 at the low end.

    A loop with no DC path, such as an integrator with its reset open, has a return
    ratio below 1 under its leak corner. The phase is unwrapped from the peak of the
    gain, where the loop must be negative feedback, and the margin is taken wherever
    the gain crosses 1 in either direction; the smallest is returned.
    """
    freq, loop_gain = _check_sweep(freq, loop_gain, "phase margin")
    if not np.iscomplexobj(loop_gain):
        raise MeasureError("phase margin: the loop gain must be complex")
    magnitude = np.abs(loop_gain)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise MeasureError("phase margin: loop gain never reaches 1")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[peak] / 360)
    if abs(phase[peak]) > 90:
        raise MeasureError("phase margin: the loop gain is not positive at its peak, so the loop is not negative feedback")
    margins = []
    falls = 0
    for index in range(1, len(freq)):
        before, after = magnitude[index - 1], magnitude[index]
        if (before >= 1) == (after >= 1):
            continue
        falls += before >= 1
        logs = np.log10(magnitude[index - 1:index + 1])
        fraction = logs[0] / (logs[0] - logs[1])
        crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
        margins.append(180 - abs(crossing))
    if not falls:
        raise MeasureError("phase margin: loop gain never falls through 1")
    return float(min(margins))


def return_ratio(returned_v, driven_v, side_i, gate_i):
    """Return ratio of a loop opened at one node, from a voltage and a current injection.

    The voltage run drives the gate side through a series source and gives the voltage
    returned on the other side (returned_v) and the driven one (driven_v). The current
    run feeds the joined node and gives the current into the returning side (side_i)
    and into the gate side (gate_i). Middlebrook's double injection combines the two,
    which is exact however the two sides load each other.
    """
    arrays = [np.asarray(value) for value in (returned_v, driven_v, side_i, gate_i)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise MeasureError("return ratio: the four responses differ in length")
    if np.any([np.any(array == 0) for array in (arrays[1], arrays[3])]):
        raise MeasureError("return ratio: a driven response is zero")
    voltage_ratio = -arrays[0] / arrays[1]
    current_ratio = arrays[2] / arrays[3]
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def smallest(figures):
    """The smallest of named figures, with its name."""
    if not figures:
        raise MeasureError("no figures to choose from")
    name = min(figures, key=figures.get)
    return name, figures[name]


def largest(figures):
    """The largest of named figures, with its name."""
    if not figures:
        raise MeasureError("no figures to choose from")
    name = max(figures, key=figures.get)
    return name, figures[name]


def farthest(figures, target):
    """The named figure farthest from a target, with its name."""
    if not figures:
        raise MeasureError("no figures to choose from")
    name = max(figures, key=lambda key: abs(figures[key] - target))
    return name, figures[name]


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
def harmonic_dbc(time, signal, fundamental_hz, harmonic=3, periods=None):
    """Level of one harmonic against the fundamental, in dBc.

    The last whole periods of the record are resampled uniformly (ngspice's steps are
    not) and analysed with a rectangular window, which is exact for a coherent record.
    """
    time, signal = _check_sweep(time, signal, "spectrum")
    period = 1.0 / fundamental_hz
    whole = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    periods = whole if periods is None else periods
    if periods < 1 or periods > whole:
        raise MeasureError(f"spectrum: the record holds {whole} whole periods, {periods} asked")
    points = 64 * max(harmonic, 4) * periods
    start = time[-1] - periods * period
    grid = start + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    first = spectrum[periods]
    if first == 0:
        raise MeasureError("spectrum: no fundamental")
    return float(20 * np.log10(max(spectrum[harmonic * periods], 1e-30) / first))


# ---------------------------------------------------------------------------
# Noise and averages
# ---------------------------------------------------------------------------
def integrated_rms(freq, density, low_hz, high_hz):
    """RMS over a band from a spectral density in units per root hertz."""
    freq, density = _check_sweep(freq, density, "noise")
    if not (freq[0] <= low_hz < high_hz <= freq[-1] * (1 + 1e-9)):
        raise MeasureError(f"noise: band {low_hz:g} to {high_hz:g} Hz lies outside the sweep")
    inside = (freq > low_hz) & (freq < high_hz)
    grid = np.concatenate(([low_hz], freq[inside], [min(high_hz, freq[-1])]))
    power = np.interp(grid, freq, np.asarray(density) ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def average(time, values, start, stop):
    """Mean of a waveform between two times, by the trapezoid rule."""
    time, values = _check_sweep(time, values, "average")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"average: window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def first_rise(time, values, threshold, after=None):
    """Time at which a waveform first rises through a threshold, after a given time."""
    time, values = _check_sweep(time, values, "edge")
    begin = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(begin, 1), len(time)):
        if values[index - 1] < threshold <= values[index]:
            fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"edge: never rises through {threshold:g}")


def last_outside(time, values, final, band):
    """Last time a waveform lies outside final * (1 +/- band); the start if it never does."""
    time, values = _check_sweep(time, values, "settling")
    outside = np.abs(np.asarray(values) - final) > abs(final) * band
    if outside[-1]:
        raise MeasureError("settling: still outside the band at the end of the run")
    indices = np.nonzero(outside)[0]
    return float(time[indices[-1] + 1]) if len(indices) else float(time[0])
