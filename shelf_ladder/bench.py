"""Sign-off benches of the shelf-ladder filter, run by signoff as command benches.

Each bench runs ngspice in the folder that signoff gives, reads the raw
files and prints its figures as name = value.
"""

import argparse
import os
import re
import sys

import numpy as np

from . import loops, measure, noise, spice, trim

TARGET_HZ = 4e6
DEFAULT_CODE = 18
REFERENCE_HZ = 1e5
STOP_HZ = 12e6
THD_PEAK_V = 0.15
NOISE_BAND_HZ = (1e4, 8e6)
# output content beside the ripple tone that the psrr bench still accepts
PSRR_REST_V = 1e-3
# output content beside the tone and its harmonics that the thd bench still
# accepts: the sign-off run's corners and mismatch samples hold 0.03 to 0.41 mV
# of settling there, and an oscillating sample holds far more
THD_REST_V = 1e-3
SETTLED_WINDOWS_S = ((30e-6, 32e-6), (38e-6, 40e-6))


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


# Frequency response

def response(run, code, temperature=None, from_source=False):
    """Frequency and the gain from the vin pin, or from the 1 V source, at one code."""
    extra = f".temp {temperature}\n" if temperature is not None else ""
    run.run("ac.sp", spice.code_params(code), name=f"ac_code{code}" + (f"_{temperature}C" if extra else ""), extra=extra)
    plot = run.raw("ac.raw", "ac")
    frequency = np.real(plot["frequency"])
    if from_source:
        return frequency, plot["v(vout)"]
    return frequency, plot["v(vout)"] / plot["v(vin)"]


def corner_hz(run, code, temperature=None):
    frequency, gain = response(run, code, temperature)
    return measure.corner_frequency(frequency, gain, REFERENCE_HZ)


def trimmed(run, temperature=None):
    result = trim.search(lambda code: corner_hz(run, code, temperature), TARGET_HZ)
    say("code", result.code)
    if result.at_range_end:
        note(f"trim search ends at the range end: code {result.code}, corner {result.corner_hz / 1e6:.3f} MHz")
    return result


def bench_ac(run, corner):
    result = trimmed(run)
    frequency, gain = response(run, result.code)
    say("f3db_mhz", measure.corner_frequency(frequency, gain, REFERENCE_HZ) / 1e6)
    passband = measure.gain_db(frequency, gain, REFERENCE_HZ)
    say("gain_db", passband)
    say("atten_db", passband - measure.gain_db(frequency, gain, STOP_HZ))
    say("f3db_untrimmed_mhz", corner_hz(run, DEFAULT_CODE) / 1e6)

    # Mean step of the corner over the whole code range, at the nominal corners;
    # a mismatch sample's rows need only its trimmed corner
    if corner.seed == 0:
        ends = [result.tried[code] if code in result.tried else corner_hz(run, code) for code in (0, trim.LAST_CODE)]
        say("step_pct", measure.mean_step_pct(ends[0], ends[1], trim.LAST_CODE))


def bench_drift(run, corner):
    result = trimmed(run, temperature=27)
    reference = result.corner_hz
    say("cold_pct", 100.0 * (corner_hz(run, result.code, -40) / reference - 1.0))
    say("hot_pct", 100.0 * (corner_hz(run, result.code, 85) / reference - 1.0))


# Distortion and supply rejection

def bench_thd(run, corner):
    result = trimmed(run)
    frequency, gain = response(run, result.code, from_source=True)
    amplitude = THD_PEAK_V / abs(measure.value_at(frequency, gain, 1e6))
    run.run("thd.sp", dict(spice.code_params(result.code), amplitude=f"{amplitude:.6g}"))
    wave = run.raw("thd.raw", "tran")
    output = wave["v(vout)"]
    rest = measure.residual_rms(wave["time"], output, 1e6, 3e-6, 8e-6)
    if rest > THD_REST_V:
        raise measure.MeasurementError(f"the output holds {1e3 * rest:.3g} mV rms beside the tone and its "
                                       "harmonics: it oscillates or has not settled")
    say("out_peak_mv", 1e3 * abs(measure.tone(wave["time"], output, 1e6, 3e-6, 8e-6)))
    say("thd_dbc", measure.thd_dbc(wave["time"], output, 1e6, 3e-6, 8e-6))


def bench_psrr(run, corner):
    result = trimmed(run)
    frequency, gain = response(run, result.code)
    passband = abs(measure.value_at(frequency, gain, REFERENCE_HZ))
    run.run("psrr.sp", spice.code_params(result.code))
    wave = run.raw("psrr.raw", "tran")
    ripple = abs(measure.tone(wave["time"], wave["v(vout)"], 1e6, 3e-6, 8e-6))
    supply = abs(measure.tone(wave["time"], wave["v(vdd)"], 1e6, 3e-6, 8e-6))
    # an oscillating filter would give a plausible ripple tone, so the rest
    # of the output must be small beside it
    rest = measure.residual_rms(wave["time"], wave["v(vout)"], 1e6, 3e-6, 8e-6)
    if rest > max(PSRR_REST_V, 0.25 * ripple):
        raise measure.MeasurementError(f"the output holds {1e3 * rest:.3g} mV rms beside the "
                                       f"{1e3 * ripple:.3g} mV ripple tone: it oscillates or has not settled")
    say("psrr_db", measure.psrr_db(passband, supply, ripple))


def bench_noise(run, corner):
    result = trimmed(run)
    run.run("noise.sp", spice.code_params(result.code))
    plot = run.raw("noise.raw", "noise")
    frequency = np.real(plot["frequency"])
    say("vn_uvrms", 1e6 * measure.integrated_noise(frequency, plot["onoise_spectrum"], *NOISE_BAND_HZ))
    listing = (run.folder / "noise_breakdown.txt").read_text()
    total, devices = noise.parse(listing)
    for group, value in noise.grouped(devices, noise.block_of).items():
        say("vn_" + re.sub(r"\W+", "_", group) + "_uvrms", 1e6 * value)
    for line in noise.table(listing):
        note(line)


# Power-up: idle current and offset

def settled_mean(time, values, tolerance, what, relative=False):
    """Mean of the last window, once it agrees with the one before within tolerance."""
    means = []
    for start, stop in SETTLED_WINDOWS_S:
        window = (time >= start) & (time <= stop)
        if not np.any(window):
            raise measure.MeasurementError(f"the run ends before {stop:g} s")
        means.append(float(np.mean(values[window])))
    if relative:
        tolerance *= abs(means[1])
    if abs(means[1] - means[0]) > tolerance:
        raise measure.MeasurementError(f"{what} has not settled: {means[0]:g} then {means[1]:g}")
    return means[1]


def power_up(run, code):
    run.run("power_up.sp", dict(spice.code_params(code), tramp="1u"))
    return run.raw("power_up.raw", "tran")


def bench_idd(run, corner):
    wave = power_up(run, DEFAULT_CODE)
    current = -wave["i(vsupply)"]
    say("idd_ma", 1e3 * settled_mean(wave["time"], current, 0.01, "supply current", relative=True))
    # the ports' own limits: vref 20 uA, vcm 1 uA, both taken out of the source
    reference = -wave["i(vreference)"]
    common = -wave["i(vcommon)"]
    say("vref_ua", 1e6 * settled_mean(wave["time"], reference, 0.01, "vref current", relative=True))
    say("vref_peak_ua", 1e6 * float(np.max(np.abs(reference))))
    say("vcm_ua", 1e6 * settled_mean(wave["time"], common, 0.05e-6, "vcm current"))


# the operating point must have the bias running: the supply current of the
# idd row lies near 1.8 mA, and one that has not started takes far less
STARTED_IDD_A = (1.0e-3, 3.0e-3)


def bench_offset(run, corner):
    run.run("offset.sp", spice.code_params(DEFAULT_CODE))
    point = run.raw("offset.raw")
    supply = -float(np.real(point["i(vsupply)"][0]))
    if not STARTED_IDD_A[0] < supply < STARTED_IDD_A[1]:
        raise measure.MeasurementError(f"the operating point draws {1e3 * supply:.3g} mA: the bias has not started")
    say("idd_ma", 1e3 * supply)
    say("vos_mv", 1e3 * float(np.real(point["v(vout)"][0] - point["v(vcm)"][0])))


# Function from power-up

def bench_function(run, corner):
    result = trimmed(run)
    run.run("function.sp", dict(spice.code_params(result.code), tramp="1u", tcode="1.5u"))
    wave = run.raw("function.raw", "tran")
    time = wave["time"]
    margins = []
    # the gate lines' 40 pF take up to 20 us from power-up to settle
    for start in (26e-6, 28e-6):
        stop = start + 2e-6
        gains = {}
        for tone_hz in (1e6, 12e6):
            output = measure.tone(time, wave["v(vout)"], tone_hz, start, stop)
            source = measure.tone(time, wave["v(vin)"], tone_hz, start, stop)
            gains[tone_hz] = float(measure.db(output / source))
        margins.append(measure.function_margin_db(gains[1e6], gains[12e6]))
        note(f"window {start * 1e6:.0f} us: 1 MHz {gains[1e6]:+.3f} dB, 12 MHz {gains[12e6] - gains[1e6]:+.2f} dB")
    if abs(margins[1] - margins[0]) > 0.05:
        raise measure.MeasurementError(f"the response has not settled: margin {margins[0]:.3f} then {margins[1]:.3f} dB")
    say("margin_db", min(margins))


# Stability of every loop, broken in place

def bench_stability(run, corner):
    result = trimmed(run)
    worst_otra = []
    for code in sorted({result.code, 0, trim.LAST_CODE}):
        margins = loops.margins(run, code)
        for name, crossings in margins.items():
            note(f"code {code} loop {name}: " + ", ".join(
                f"{margin:.1f} degrees at {crossing / 1e6:.1f} MHz" for margin, crossing in crossings))
            if code == result.code:
                say(f"pm_{name}_deg", min(crossings)[0])
        worst_otra.append(measure.worst([(f"{name} code {code}", min(margins[name])[0]) for name in loops.OTRA_LOOPS]))
        if code == result.code:
            say("buffer_pm_deg", min(margins["buffer"])[0])
    label, value = measure.worst(worst_otra)
    note(f"least OTRA margin: {label}")
    say("otra_pm_deg", value)


# Start-up of the bias block

def bench_startup(run, corner):
    tramp = os.environ.get("SIGNOFF_TRAMP")
    if not tramp:
        raise spice.SimulationError("the start-up bench needs SIGNOFF_TRAMP")
    ramp = float(tramp)
    run.run("startup.sp", {"tramp": tramp})
    intended = run.raw("startup_op.raw")["i(vload0)"][0]
    wave = run.raw("startup.raw", "tran")
    current = wave["i(vload0)"]
    if not 2e-6 < intended < 40e-6:
        raise measure.MeasurementError(f"the intended bias current {intended * 1e6:.3g} uA is outside 2 to 40 uA")
    final = current[-1]
    if abs(final - intended) > 0.05 * intended:
        raise measure.MeasurementError(
            f"the bias settled at {final * 1e6:.3g} uA, not at its intended {intended * 1e6:.3g} uA")
    say("intended_ua", intended * 1e6)
    say("settle_us", 1e6 * measure.settle_time(wave["time"], current, ramp, 0.05))
    say("vref_peak_ua", 1e6 * float(np.max(np.abs(wave["i(vreference)"]))))


def bench_model(run, corner):
    # the model bench builds on this module's trim and response
    from . import model_bench
    model_bench.bench_model(run, corner)


BENCHES = {
    "ac": bench_ac,
    "drift": bench_drift,
    "thd": bench_thd,
    "psrr": bench_psrr,
    "noise": bench_noise,
    "idd": bench_idd,
    "offset": bench_offset,
    "function": bench_function,
    "stability": bench_stability,
    "startup": bench_startup,
    "model": bench_model,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        corner = spice.corner_from_environment()
        run = spice.RunFolder()
        note(f"bench {args.bench} at {corner.name}, seed {corner.seed}, in {run.folder}")
        BENCHES[args.bench](run, corner)
    except (spice.SimulationError, measure.MeasurementError, KeyError, OSError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
