"""Known-answer tests of the measurement code."""

import numpy as np
import pytest
from scipy import signal as scipy_signal

from shelf_ladder import measure


def butterworth(corner_hz, order=3, points=400):
    frequency = np.logspace(4, 8, points)
    numerator, denominator = scipy_signal.butter(order, 2 * np.pi * corner_hz, analog=True)
    _, response = scipy_signal.freqs(numerator, denominator, 2 * np.pi * frequency)
    return frequency, response


def test_corner_of_ideal_butterworth():
    print("corner of a 4 MHz third-order Butterworth")
    frequency, response = butterworth(4e6)
    assert measure.corner_frequency(frequency, response, 1e5) == pytest.approx(4e6, rel=2e-3)


def test_corner_tells_2_from_4_mhz():
    print("corner of a 2 MHz Butterworth")
    frequency, response = butterworth(2e6)
    assert measure.corner_frequency(frequency, response, 1e5) == pytest.approx(2e6, rel=2e-3)


def test_attenuation_of_ideal_butterworth():
    print("attenuation at 3 times the corner")
    frequency, response = butterworth(4e6)
    attenuation = measure.gain_db(frequency, response, 1e5) - measure.gain_db(frequency, response, 12e6)
    # 10 log10(1 + 3^6) for a third-order Butterworth
    assert attenuation == pytest.approx(28.63, abs=0.02)


def test_gain_sign_and_scale():
    print("gain of a flat response at half amplitude")
    frequency = np.logspace(4, 8, 50)
    assert measure.gain_db(frequency, 0.5 * np.ones(50), 1e5) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.gain_db(frequency, 2.0 * np.ones(50), 1e5) == pytest.approx(6.0206, abs=1e-4)


def test_corner_missing_fails():
    print("a flat response has no corner")
    frequency = np.logspace(4, 8, 50)
    with pytest.raises(measure.MeasurementError):
        measure.corner_frequency(frequency, np.ones(50), 1e5)


def test_frequency_outside_sweep_fails():
    frequency, response = butterworth(4e6)
    with pytest.raises(measure.MeasurementError):
        measure.gain_db(frequency, response, 1e9)


def test_mean_step_of_a_four_percent_ladder():
    print("31 steps of 4 % and of 3.2 %")
    assert measure.mean_step_pct(2e6, 2e6 * 1.04 ** 31, 31) == pytest.approx(4.0, abs=1e-9)
    assert measure.mean_step_pct(2e6, 2e6 * 1.032 ** 31, 31) == pytest.approx(3.2, abs=1e-9)


def test_mean_step_tells_the_step_count():
    print("the same span over 31 and 15 steps")
    assert measure.mean_step_pct(1e6, 4e6, 15) > 1.9 * measure.mean_step_pct(1e6, 4e6, 31)


@pytest.mark.parametrize("first, last", [(4e6, 2e6), (2e6, 2e6), (0.0, 2e6), (2e6, float("nan"))])
def test_mean_step_of_a_falling_or_broken_range_fails(first, last):
    print("corners", first, "and", last)
    with pytest.raises(measure.MeasurementError):
        measure.mean_step_pct(first, last, 31)


def sinusoid(harmonics, fundamental=1e6, stop=5e-6, step=1e-9):
    time = np.arange(0, stop + step / 2, step)
    values = 0.5 + sum(amplitude * np.sin(2 * np.pi * order * fundamental * time + 0.3 * order)
                       for order, amplitude in harmonics.items())
    return time, values


def test_thd_of_injected_harmonics():
    print("THD of a tone with -40 dBc second and -46 dBc third harmonics")
    time, values = sinusoid({1: 0.15, 2: 0.0015, 3: 0.15 * 10 ** (-46 / 20)})
    expected = 10 * np.log10(0.01 ** 2 + 10 ** (-46 / 10))
    assert measure.thd_dbc(time, values, 1e6, 2e-6, 5e-6) == pytest.approx(expected, abs=0.05)


def test_thd_tells_factor_two():
    print("a harmonic twice as large reads 6 dB higher")
    time, small = sinusoid({1: 0.15, 2: 0.0015})
    _, large = sinusoid({1: 0.15, 2: 0.003})
    difference = measure.thd_dbc(time, large, 1e6, 2e-6, 5e-6) - measure.thd_dbc(time, small, 1e6, 2e-6, 5e-6)
    assert difference == pytest.approx(6.02, abs=0.05)


def test_tone_amplitude():
    print("amplitude of a 12 MHz tone beside a 1 MHz tone")
    time = np.arange(0, 4e-6, 0.25e-9)
    values = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.006 * np.cos(2 * np.pi * 12e6 * time)
    assert abs(measure.tone(time, values, 12e6, 1e-6, 3e-6)) == pytest.approx(0.006, rel=1e-3)
    assert abs(measure.tone(time, values, 1e6, 1e-6, 3e-6)) == pytest.approx(0.1, rel=1e-3)


def test_window_of_broken_periods_fails():
    time, values = sinusoid({1: 0.15})
    with pytest.raises(measure.MeasurementError):
        measure.tone(time, values, 1e6, 2e-6, 4.5e-6)


def test_window_outside_waveform_fails():
    time, values = sinusoid({1: 0.15})
    with pytest.raises(measure.MeasurementError):
        measure.thd_dbc(time, values, 1e6, 3e-6, 6e-6)


def single_pole_loop(gain, pole_hz, second_pole_hz, frequency):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole_hz)) * (1 + s / (2 * np.pi * second_pole_hz)))


def test_phase_margin_of_two_pole_loop():
    print("phase margin of a two-pole loop")
    frequency = np.logspace(3, 10, 2000)
    loop = single_pole_loop(1000, 1e5, 1e8, frequency)
    margin, crossing = measure.phase_margin(frequency, loop)
    # solve |loop| = 1 on a fine grid for the expected values
    fine = np.logspace(7, 9, 200001)
    exact = fine[np.argmin(np.abs(np.abs(single_pole_loop(1000, 1e5, 1e8, fine)) - 1))]
    expected = 180 - np.degrees(np.arctan(exact / 1e5)) - np.degrees(np.arctan(exact / 1e8))
    assert crossing == pytest.approx(exact, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.3)


def test_phase_margin_sign():
    print("a loop with 30 degrees less phase has 30 degrees less margin")
    frequency = np.logspace(3, 10, 2000)
    loop = single_pole_loop(1000, 1e5, 1e8, frequency)
    _, crossing = measure.phase_margin(frequency, loop)
    delayed = loop * np.exp(-1j * np.radians(30) * frequency / crossing)
    first, _ = measure.phase_margin(frequency, loop)
    second, _ = measure.phase_margin(frequency, delayed)
    assert first - second == pytest.approx(30, abs=1.0)


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, single_pole_loop(1000, 1e5, 1e8, frequency))


def test_middlebrook_combination():
    print("double injection on a loaded amplifier")
    # driver -10 with 1 kohm output into 3 kohm: the loop gain is 7.5
    ideal = 7.5
    voltage_loop = 10.0 * 3.0 / 3.0 + 1.0 / 3.0
    current_loop = (ideal * (voltage_loop + 2) + 1) / (voltage_loop - ideal)
    assert measure.loop_gain(voltage_loop, current_loop) == pytest.approx(ideal)


def test_integrated_white_noise():
    print("white noise of 100 nV/rtHz over 10 kHz to 8 MHz")
    frequency = np.logspace(3, 8, 300)
    density = 100e-9 * np.ones(300)
    assert measure.integrated_noise(frequency, density, 1e4, 8e6) == pytest.approx(100e-9 * np.sqrt(8e6 - 1e4), rel=1e-3)


def test_settle_time():
    print("settling of a first-order step")
    time = np.linspace(0, 20e-6, 20001)
    values = 10e-6 * (1 - np.exp(-time / 1e-6))
    # within 5 % after 3 time constants
    assert measure.settle_time(time, values, 0.0, 0.05) == pytest.approx(3e-6 * np.log(20) / 3, rel=1e-2)


def test_settle_time_is_never_negative():
    time = np.linspace(0, 10e-6, 101)
    assert measure.settle_time(time, np.ones(101), 5e-6, 0.05) == 0.0


@pytest.mark.parametrize("results", [[("slow_cold", 3.7), ("fast_hot", 4.3)], [("fast_hot", 4.3), ("slow_cold", 3.7)]])
def test_worst_pick_in_both_orders(results):
    print("worst of two unequal corners", results)
    assert measure.worst(results, lower_is_worse=True) == ("slow_cold", 3.7)
    assert measure.worst(results, lower_is_worse=False) == ("fast_hot", 4.3)


def test_worst_of_nan_fails():
    with pytest.raises(measure.MeasurementError):
        measure.worst([("tt", float("nan")), ("ss", 1.0)])


def test_function_margin_uses_the_size_of_the_gain_error():
    print("a 1 MHz gain of -0.7 dB misses its window by 0.2 dB")
    assert measure.function_margin_db(-0.7, -30.0) == pytest.approx(-0.2)
    assert measure.function_margin_db(0.7, -30.0) == pytest.approx(-0.2)
    assert measure.function_margin_db(0.1, -30.0) == pytest.approx(0.4)


def test_function_margin_takes_the_attenuation_when_it_is_smaller():
    print("a 12 MHz tone only 20 dB down leaves -4 dB")
    assert measure.function_margin_db(0.0, -20.0) == pytest.approx(-4.0)
    assert measure.function_margin_db(-0.3, -24.5) == pytest.approx(0.2)


def test_psrr_referral():
    print("20 mV of ripple giving 0.2 mV at a gain of 0.9")
    # the input-referred ripple is 0.2 / 0.9 mV, 39.1 dB below 20 mV
    assert measure.psrr_db(0.9, 0.02, 0.2e-3) == pytest.approx(20 * np.log10(0.9 * 100), abs=1e-9)
    assert measure.psrr_db(2.0, 0.02, 0.2e-3) - measure.psrr_db(1.0, 0.02, 0.2e-3) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.psrr_db(1.0, 0.02, 0.0)


def test_settle_time_counts_the_last_exit():
    print("a signal that enters the band, leaves it at 6 us and settles at 8 us")
    time = np.linspace(0, 20e-6, 20001)
    values = np.full_like(time, 1.0)
    values[time < 2e-6] = 0.5
    values[(time > 6e-6) & (time < 8e-6)] = 1.2
    assert measure.settle_time(time, values, 0.0, 0.05) == pytest.approx(8e-6, abs=2e-9)


def test_every_crossing_is_reported():
    print("a loop that dips under one and rises over it again")
    frequency = np.logspace(4, 9, 4000)
    s = 2j * np.pi * frequency
    # a resonance near 50 MHz lifts the loop back over one after its first crossing
    w0 = 2 * np.pi * 5e7
    band = (s / w0 / 10) / (1 + s / w0 / 10 + (s / w0) ** 2)
    loop = 300 / (1 + s / (2 * np.pi * 1e5)) * (1 + 3 * band)
    crossings = measure.phase_margins(frequency, loop)
    assert len(crossings) >= 3
    assert crossings[0][1] < 4e7 < crossings[-1][1]
    assert min(crossings)[0] < crossings[0][0]


def test_single_crossing_agrees_with_phase_margin():
    frequency = np.logspace(3, 10, 2000)
    loop = single_pole_loop(1000, 1e5, 1e8, frequency)
    (margin, crossing), = measure.phase_margins(frequency, loop)
    assert (margin, crossing) == pytest.approx(measure.phase_margin(frequency, loop), rel=1e-9)


def test_residual_is_small_for_a_tone_with_harmonics():
    print("1 MHz at 10 mV with 1 mV of its third harmonic leaves almost nothing")
    time = np.linspace(0, 10e-6, 20001)
    wave = 0.5 + 0.01 * np.sin(2 * np.pi * 1e6 * time) + 0.001 * np.cos(2 * np.pi * 3e6 * time)
    assert measure.residual_rms(time, wave, 1e6, 3e-6, 8e-6) < 1e-5


def test_residual_finds_an_oscillation_beside_the_tone():
    print("a 70.3 MHz oscillation of 20 mV peak gives about 14 mV rms beside the tone")
    time = np.linspace(0, 10e-6, 200001)
    wave = 0.5 + 0.001 * np.sin(2 * np.pi * 1e6 * time) + 0.02 * np.sin(2 * np.pi * 70.3e6 * time)
    assert measure.residual_rms(time, wave, 1e6, 3e-6, 8e-6) == pytest.approx(0.02 / np.sqrt(2), rel=0.05)
