"""Figures from simulated waveforms and responses."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform or response cannot give the asked figure."""


def db(value):
    return 20.0 * np.log10(np.abs(value))


def _check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasurementError("frequency and response differ in shape")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise through at least two points")
    if not np.all(np.isfinite(response)):
        raise MeasurementError("response holds values that are not finite")
    return frequency, response


def value_at(frequency, response, at):
    """Complex response at one frequency, interpolated on a log axis."""
    frequency, response = _check_sweep(np.real(frequency), response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    axis = np.log(frequency)
    magnitude = np.interp(np.log(at), axis, np.log(np.abs(response)))
    phase = np.interp(np.log(at), axis, np.unwrap(np.angle(response)))
    return np.exp(magnitude) * np.exp(1j * phase)


def gain_db(frequency, response, at):
    return float(db(value_at(frequency, response, at)))


def corner_frequency(frequency, response, reference_hz, drop_db=3.0103):
    """First frequency above the reference where the gain has fallen by drop_db."""
    frequency, response = _check_sweep(np.real(frequency), response)
    reference = gain_db(frequency, response, reference_hz)
    level = db(response) - reference + drop_db
    above = np.nonzero((frequency > reference_hz) & (level <= 0))[0]
    if len(above) == 0:
        raise MeasurementError(f"the gain never falls {drop_db:g} dB below its value at {reference_hz:g} Hz")
    index = above[0]
    if index == 0:
        raise MeasurementError("the gain is already down at the start of the sweep")
    low, high = level[index - 1], level[index]
    fraction = low / (low - high)
    log_corner = np.log(frequency[index - 1]) + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1]))
    return float(np.exp(log_corner))


def mean_step_pct(first_hz, last_hz, steps):
    """Mean change of a corner per code step, in %, from the first code's corner to the last's."""
    if steps < 1:
        raise MeasurementError(f"a step count of {steps} gives no step")
    if not (np.isfinite(first_hz) and np.isfinite(last_hz)) or first_hz <= 0 or last_hz <= 0:
        raise MeasurementError(f"corners of {first_hz:g} and {last_hz:g} Hz give no step")
    if last_hz <= first_hz:
        raise MeasurementError(f"the corner falls from {first_hz:g} to {last_hz:g} Hz as the code rises")
    return float(100.0 * ((last_hz / first_hz) ** (1.0 / steps) - 1.0))


def resample(time, signal, start, stop, points):
    """Signal on a uniform grid from start to stop (stop excluded)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2:
        raise MeasurementError("time and signal differ in shape")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, signal)


def tone(time, signal, frequency, start, stop, points=4096):
    """Complex amplitude of one tone over a window of whole periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"the window holds {periods:g} periods of {frequency:g} Hz, not a whole number")
    grid, values = resample(time, signal, start, stop, points)
    values = values - np.mean(values)
    return 2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def residual_rms(time, signal, frequency, start, stop, harmonics=9, points=4096):
    """RMS of what is left after the mean, one tone and its harmonics are taken out."""
    grid, values = resample(time, signal, start, stop, points)
    values = values - np.mean(values)
    for order in range(1, harmonics + 1):
        amplitude = tone(time, signal, order * frequency, start, stop, points)
        values = values - np.real(amplitude * np.exp(2j * np.pi * order * frequency * grid))
    return float(np.sqrt(np.mean(values ** 2)))


def thd_dbc(time, signal, fundamental, start, stop, harmonics=9, points=8192):
    """Total harmonic distortion relative to the fundamental, harmonics 2 to harmonics."""
    first = abs(tone(time, signal, fundamental, start, stop, points))
    if first == 0:
        raise MeasurementError("the fundamental is zero")
    power = sum(abs(tone(time, signal, order * fundamental, start, stop, points)) ** 2 for order in range(2, harmonics + 1))
    if power == 0:
        return -400.0
    return float(10.0 * np.log10(power) - 20.0 * np.log10(first))


def loop_gain(voltage_loop, current_loop):
    """Middlebrook's combination of the voltage- and current-injection loop gains."""
    voltage_loop = np.asarray(voltage_loop)
    current_loop = np.asarray(current_loop)
    return (voltage_loop * current_loop - 1.0) / (voltage_loop + current_loop + 2.0)


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first unity-gain crossing, and that frequency."""
    frequency, loop = _check_sweep(np.real(frequency), loop)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasurementError("the loop gain is below one at the start of the sweep")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls to one within the sweep")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # start the phase near zero, where a negative-feedback loop begins
    phase = phase - 360.0 * np.round(phase[0] / 360.0)
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = low / (low - high)
    crossing = np.exp(np.log(frequency[index - 1]) + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180.0 + crossing_phase), float(crossing)


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (V/rtHz) integrated from low to high."""
    frequency, density = _check_sweep(np.real(frequency), np.abs(density))
    if low < frequency[0] or high > frequency[-1]:
        raise MeasurementError(f"band {low:g} to {high:g} Hz lies outside the sweep")
    grid = np.exp(np.linspace(np.log(low), np.log(high), 2000))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def settle_time(time, signal, start, tolerance):
    """Time after start from which the signal stays within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2:
        raise MeasurementError("time and signal differ in shape")
    final = signal[-1]
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasurementError("the signal is outside its band at the end of the run")
    settled = time[outside[-1] + 1] if len(outside) else time[0]
    return max(0.0, float(settled - start))


def function_margin_db(passband_db, stopband_db, passband_limit_db=0.5, attenuation_limit_db=24.0):
    """Least margin of a 1 MHz gain to its window and of the 12 MHz tone to its attenuation limit."""
    passband_margin = passband_limit_db - abs(passband_db)
    stop_margin = (passband_db - stopband_db) - attenuation_limit_db
    return min(passband_margin, stop_margin)


def psrr_db(passband_gain, supply_amplitude, output_amplitude):
    """Supply rejection referred to the passband gain: the ripple a signal would need to match the output."""
    if output_amplitude <= 0:
        raise MeasurementError("no ripple reached the output, which a real circuit cannot do")
    if supply_amplitude <= 0 or passband_gain <= 0:
        raise MeasurementError("the supply ripple and the passband gain must be positive")
    return float(db(passband_gain * supply_amplitude / output_amplitude))


def current_loop_gain(probe_current):
    """Loop gain seen by a unit current injected at the driver side of a 0 V probe.

    probe_current is the current in the probe from its load terminal to its
    driver terminal, as ngspice reports it for 'v load driver'. The injected
    current divides into the load (minus probe_current) and the driver.
    """
    into_load = -np.asarray(probe_current)
    return (1.0 - into_load) / into_load


def phase_margins(frequency, loop):
    """Phase margin and frequency at every unity-gain crossing of a loop gain, in rising frequency."""
    frequency, loop = _check_sweep(np.real(frequency), loop)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasurementError("the loop gain is below one at the start of the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase = phase - 360.0 * np.round(phase[0] / 360.0)
    crossings = np.nonzero((magnitude[:-1] > 1.0) != (magnitude[1:] > 1.0))[0]
    if len(crossings) == 0:
        raise MeasurementError("the loop gain never falls to one within the sweep")
    results = []
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        fraction = low / (low - high)
        at = np.exp(np.log(frequency[index]) + fraction * (np.log(frequency[index + 1]) - np.log(frequency[index])))
        margin = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
        # a margin is read in -180 to 180 degrees, whatever turns the phase has made
        results.append((float((margin + 180.0) % 360.0 - 180.0), float(at)))
    return results


def worst(results, lower_is_worse=True):
    """The worst of several (label, value) results."""
    results = list(results)
    if not results:
        raise MeasurementError("no results to choose from")
    for label, value in results:
        if not np.isfinite(value):
            raise MeasurementError(f"result {label!r} is not finite")
    chooser = min if lower_is_worse else max
    return chooser(results, key=lambda item: item[1])
