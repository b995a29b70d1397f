"""Block benches and corner crossings, run outside sign-off.

These runs feed the design review and the model. They make their own model
headers from the kit, in the form that signoff gives its benches.
"""

import argparse
import importlib.util
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, inplace, measure, noise, rawfile, spice

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


@dataclass
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


CORNERS = {
    "tt": Condition("tt", "tt", 1.8, 27),
    "slow_cold": Condition("slow_cold", "ss", 1.62, -40, "high", "high"),
    "fast_hot": Condition("fast_hot", "ff", 1.98, 85, "low", "low"),
}
CROSSINGS = {
    "ss_cold_high_supply": Condition("ss_cold_high_supply", "ss", 1.98, -40, "high", "high"),
    "ff_hot_low_supply": Condition("ff_hot_low_supply", "ff", 1.62, 85, "low", "low"),
    "ff_passives_high": Condition("ff_passives_high", "ff", 1.8, 27, "high", "high"),
    "ss_passives_low": Condition("ss_passives_low", "ss", 1.8, 27, "low", "low"),
    "ss_hot_cap_high": Condition("ss_hot_cap_high", "ss", 1.8, 85, "high", "high"),
    "ff_cold_cap_low": Condition("ff_cold_cap_low", "ff", 1.8, -40, "low", "low"),
    "ss_cold_cap_low": Condition("ss_cold_cap_low", "ss", 1.62, -40, "low", "low"),
}


PAIR_CROSSINGS = {
    "tt_27": Condition("tt_27", "tt", 1.8, 27),
    "ss_cold": Condition("ss_cold", "ss", 1.8, -40),
    "ff_hot": Condition("ff_hot", "ff", 1.8, 85),
    "ss_hot": Condition("ss_hot", "ss", 1.8, 85),
    "ff_cold": Condition("ff_cold", "ff", 1.8, -40),
}

# Pair design point: Vb - vcm - Vt of the b device, nominal G, THD swing
VCM = 0.5
PAIR_VT_TT = 0.427
VOV_B = 0.214
PAIR_G = 200e-6
PAIR_K_GUESS = 9.8e-4
PAIR_PEAK = 0.155
TT_CODE = 22


def header_text(condition, seed=1, mismatch=False):
    """A model header for one condition, in the form of signoff's."""
    res, cap = condition.res, condition.cap
    corner = f"{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        f"* {condition.name}" + (f" sample {seed}" if mismatch else ""),
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{condition.process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{condition.process}.spice",
        f".include {KIT}/corners/{condition.process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{corner}.spice",
        f".include {KIT}/rescap/res_{corner}__lin.spice",
        f".option seed={seed}",
        f".temp {condition.temp}",
        f".param vdd={condition.vdd}",
        ".param vcm=0.5",
        ".param vref=1.5",
    ]
    return "\n".join(lines) + "\n"


def run_folder(condition, block, seed=1, mismatch=False):
    folder = spice.ROOT / "build" / "blocks" / block / (condition.name + (f"_sample{seed}" if mismatch else ""))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(condition, seed, mismatch))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((spice.CELLS / f"{cell}.spice").read_text()
                               for cell in ("otra", "mosc_pair", "bias", "tune_gen", "out_buffer")))
    return spice.RunFolder(folder, folder / "header.spice", netlist)


def say(condition, name, value, unit=""):
    print(f"{condition.name:22s} {name:28s} {value:12.5g} {unit}", flush=True)


# Pair linearity and matching

def tap_fractions():
    """The string's tap heights above gb, as fractions of vref - gb, from its generator."""
    spec = importlib.util.spec_from_file_location("gen_tune_gen", spice.CELLS / "gen_tune_gen.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator.tap_fractions()


def gate_voltages(code=bench.DEFAULT_CODE, vref=1.5):
    """Nominal gate-line voltages of the tuning generator at one code (tt, 27 C)."""
    vb = VCM + PAIR_VT_TT + VOV_B
    return vb + (vref - vb) * tap_fractions()[code], vb


def saturation_margins(plot, triode=False):
    """Least Vds - Vdsat (saturation) or Vdsat - Vds (triode) of each device."""
    margins = {}
    for name in plot.variables:
        match = re.match(r"v\(@m\.(\S+)\.msky130\w+\[vds\]\)", name)
        if not match:
            continue
        device = match.group(1)
        vds = np.abs(plot[name])
        vdsat = np.abs(plot[name.replace("[vds]", "[vdsat]")])
        margins[device] = float(np.min(vdsat - vds if triode else vds - vdsat))
    if not margins:
        raise measure.MeasurementError("the run saved no device operating points")
    return margins


def pair_run(run, vb, dv):
    """G, kappa, the b device's threshold and the difference-current wave at one bias."""
    run.run(spice.BENCHES / "blocks" / "pair.sp", {"va": vb + dv, "vb": vb, "peak": PAIR_PEAK})
    sweep = run.raw("pair_dc.raw", "dc")
    signal = sweep["v(s)"] - VCM
    # the drain sources take the pair's currents in at their + terminals
    difference = sweep["i(vdrain_a)"] - sweep["i(vdrain_b)"]
    common = sweep["i(vdrain_a)"] + sweep["i(vdrain_b)"]
    conductance = np.gradient(difference, signal)
    centre = np.argmin(np.abs(signal))
    threshold = float(np.real(run.raw("pair_op.raw")["vt_b"][0]))
    return {"g": abs(float(conductance[centre])),
            "kappa": abs(float(np.gradient(common, signal)[centre] / conductance[centre])),
            "vt": threshold, "signal": signal, "conductance": conductance,
            "wave": run.raw("pair_tran.raw", "tran")}


def pair_at_nominal_g(run, vov):
    """Set dV for the nominal conductance with Vb at vcm + Vt + vov; return the last run."""
    # the threshold comes from a first run with all but the gates at vcm
    vt = pair_run(run, VCM + 0.45 + vov, 0.2)["vt"]
    vb = VCM + vt + vov
    dv = PAIR_G / PAIR_K_GUESS
    for _ in range(8):
        result = pair_run(run, vb, dv)
        error = result["g"] / PAIR_G - 1
        if abs(error) < 1e-4:
            break
        dv /= 1 + error
    else:
        raise measure.MeasurementError(f"dV for {PAIR_G * 1e6:g} uS did not converge at Vov_b {vov:g} V")
    result.update(vb=vb, dv=dv)
    return result


def harmonics(wave):
    """Fundamental and harmonics 2 and 3 of the difference current over whole periods."""
    time = wave["time"]
    current = wave["i(vdrain_a)"] - wave["i(vdrain_b)"]
    tones = [measure.tone(time, current, order * 1e6, 1e-6, 3e-6) for order in (1, 2, 3)]
    return tones, measure.thd_dbc(time, current, 1e6, 1e-6, 3e-6)


def block_pair(condition):
    run = run_folder(condition, "pair")

    # Measure at the design Vov_b
    result = pair_at_nominal_g(run, VOV_B)
    tones, thd = harmonics(result["wave"])
    say(condition, "pair_vt_v", result["vt"], "V, body at source")
    say(condition, "pair_vb_v", result["vb"], f"V at Vov_b {VOV_B:g} V")
    say(condition, "pair_dv_v", result["dv"], f"V for {PAIR_G * 1e6:g} uS")
    say(condition, "pair_g_us", 1e6 * result["g"], "uS")
    say(condition, "pair_kappa", result["kappa"])
    say(condition, "pair_thd_dbc", thd)
    say(condition, "pair_hd2_dbc", float(measure.db(tones[1] / tones[0])))
    say(condition, "pair_hd3_dbc", float(measure.db(tones[2] / tones[0])))
    for edge in (-PAIR_PEAK, PAIR_PEAK):
        index = np.argmin(np.abs(result["signal"] - edge))
        centre = np.argmin(np.abs(result["signal"]))
        change = 100 * (result["conductance"][index] / result["conductance"][centre] - 1)
        say(condition, f"pair_g_change_at_{edge * 1e3:+.0f}mv", change, "%")
    margins = saturation_margins(result["wave"], triode=True)
    device, margin = min(margins.items(), key=lambda item: item[1])
    say(condition, "pair_least_triode_margin_v", margin, f"V ({device})")

    # Find the HD2 null on a coarse grid, then fit |HD2|^2, a parabola in Vov_b near its null
    grid = np.round(np.arange(0.16, 0.3001, 0.01), 3)
    power = []
    for vov in grid:
        tones, _ = harmonics(pair_at_nominal_g(run, vov)["wave"])
        power.append(abs(tones[1] / tones[0]) ** 2)
        print(f"  Vov_b {vov:.2f} V: HD2 {10 * np.log10(power[-1]):.1f} dBc", file=sys.stderr, flush=True)
    least = int(np.argmin(power))
    if least in (0, len(grid) - 1):
        raise measure.MeasurementError(f"the HD2 null lies outside Vov_b {grid[0]:g} to {grid[-1]:g} V")
    curve = np.polyfit(grid[least - 1:least + 2], power[least - 1:least + 2], 2)
    null = -curve[1] / (2 * curve[0])
    say(condition, "pair_hd2_null_vov_v", null, "V")
    tones, _ = harmonics(pair_at_nominal_g(run, null)["wave"])
    say(condition, "pair_hd2_at_null_dbc", float(measure.db(tones[1] / tones[0])))


def block_pair_mismatch(condition, samples=20):
    va, vb = gate_voltages(TT_CODE)
    values = []
    for seed in range(1, samples + 1):
        run = run_folder(condition, "pair", seed, mismatch=True)
        values.append(pair_run(run, vb, va - vb)["g"])
    values = np.array(values)
    say(condition, "pair_g_mean_us", 1e6 * np.mean(values), f"uS at dV {va - vb:.4f} V")
    say(condition, "pair_g_sigma_pct", 100 * np.std(values, ddof=1) / np.mean(values), f"% of {samples} samples")


# OTRA in place

# the otra deck's default pair conductance at each input (rpair)
RPAIR_OHM = 690.0


def block_otra(condition):
    run = run_folder(condition, "otra")
    va, vb = gate_voltages()
    run.run(spice.BENCHES / "blocks" / "otra.sp", {"va": va, "vb": vb})
    injected_p = run.raw("otra_p.raw", "ac")
    injected_n = run.raw("otra_n.raw", "ac")
    frequency = np.real(injected_p["frequency"])

    # solve out = Rp ip + Rn in from the two injections
    ip1, in1, out1 = injected_p["i(vprobe_p)"], injected_p["i(vprobe_n)"], injected_p["v(out)"]
    ip2, in2, out2 = injected_n["i(vprobe_p)"], injected_n["i(vprobe_n)"], injected_n["v(out)"]
    determinant = ip1 * in2 - in1 * ip2
    through_p = (out1 * in2 - out2 * in1) / determinant
    through_n = (ip1 * out2 - ip2 * out1) / determinant
    say(condition, "otra_rm0_mohm", abs(measure.value_at(frequency, through_p, 1e3)) / 1e6, "Mohm")
    for at in (1e5, 12e6):
        ratio = measure.value_at(frequency, through_p, at) / -measure.value_at(frequency, through_n, at)
        say(condition, f"otra_pn_match_{at / 1e6:g}mhz_pct", 100 * (abs(ratio) - 1), "%")
        say(condition, f"otra_pn_phase_{at / 1e6:g}mhz_deg", float(np.degrees(np.angle(ratio))), "deg")
    resistance = injected_p["v(inp)"] / injected_p["i(vprobe_p)"]
    say(condition, "otra_rin_2mhz_ohm", abs(measure.value_at(frequency, resistance, 2e6)), "ohm")
    transresistance = measure.value_at(frequency, through_p, 2e6)
    say(condition, "otra_cp_pf", 1e12 / (2 * np.pi * 2e6 * abs(transresistance)), "pF")

    supply = run.raw("otra_supply.raw", "ac")
    direct = supply["v(out)"] - through_p * supply["i(vprobe_p)"] - through_n * supply["i(vprobe_n)"]
    say(condition, "otra_supply_gain_1mhz_db", measure.gain_db(frequency, direct, 1e6), "dB")

    # read the noise before the swing run, which clears the raw files
    spectrum = run.raw("otra_noise.raw", "noise")
    noise_frequency = np.real(spectrum["frequency"])
    output = abs(measure.value_at(noise_frequency, spectrum["onoise_spectrum"], 1e6))
    rm_1mhz = abs(measure.value_at(frequency, through_p, 1e6))
    say(condition, "otra_current_noise_pa", 1e12 * output / rm_1mhz, "pA/rtHz")
    # shares by role, referred to one input: V in 1 kHz at the output over Rm
    _, devices, unreadable = noise.parse_listing((run.folder / "otra_noise_breakdown.txt").read_text())
    if unreadable:
        raise measure.MeasurementError(f"unreadable noise parts: {', '.join(unreadable)}")
    for role, value in noise.grouped(devices, noise.role_of).items():
        density = value / np.sqrt(1e3) / rm_1mhz
        say(condition, "otra_noise_" + re.sub(r"\W+", "_", role.lower()) + "_pa", 1e12 * density, "pA/rtHz at 1 MHz")
        if role == "sensing":
            # the sensing devices' voltage noise drives the pairs' conductance
            say(condition, "otra_noise_sensing_nv", 1e9 * density * RPAIR_OHM / np.sqrt(2), "nV/rtHz each")

    # save every device's Vds and Vdsat for the swing run
    devices = re.findall(r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\w+fet\w*)",
                         (spice.CELLS / "otra.spice").read_text(), re.M)
    saves = " ".join(f"@m.xotra.{device}.m{model}[{quantity}]"
                     for device, model in devices for quantity in ("vds", "vdsat"))
    run.run(spice.BENCHES / "blocks" / "otra_swing.sp", {"va": va, "vb": vb, "peak": 0.155},
            extra=f".save v(out) {saves}\n")
    margins = saturation_margins(run.raw("otra_swing.raw", "tran"))
    for rank, (device, margin) in enumerate(sorted(margins.items(), key=lambda item: item[1])[:3], 1):
        say(condition, f"otra_vds_margin_{rank}_v", margin, f"V ({device}) over the THD swing")


# Blocks from their own decks

def printed(log, name):
    """A value that a block deck prints with echo or meas."""
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise measure.MeasurementError(f"the deck printed no {name}")
    return match.group(1)


def block_out_buffer(condition):
    run = run_folder(condition, "out_buffer")
    run.run(spice.BENCHES / "blocks" / "out_buffer_loop.sp")
    loop = run.raw("out_buffer_loop.raw", "ac")
    margin, crossing = measure.phase_margin(np.real(loop["frequency"]), loop["loop_gain"])
    say(condition, "buffer_pm_deg", margin, f"deg at {crossing / 1e6:.1f} MHz")
    log = run.run(spice.BENCHES / "blocks" / "out_buffer.sp")
    wave = run.raw("out_buffer.raw", "tran")
    start = wave["time"][0]
    say(condition, "buffer_thd_dbc", measure.thd_dbc(wave["time"], wave["v(out)"], 1e6, start, start + 10e-6))
    for name in ("ib_ua", "idd_ua", "offset_mv", "gain_db", "psrr_db", "noise_uvrms"):
        say(condition, f"buffer_{name}", float(printed(log, name)), "(printed by the deck)")
    say(condition, "buffer_least_vds_margin_v", float(printed(log, "least_vds_margin_v")),
        printed(log, "least_vds_margin_device"))


def block_bias(condition):
    run = run_folder(condition, "bias")
    log = run.run(spice.BENCHES / "blocks" / "bias.sp")
    for level in ("0v6", "1v0"):
        plot = run.raw(f"bias_op_{level}.raw")
        say(condition, f"bias_ib0_ua_at_{level}", 1e6 * abs(float(np.real(plot["i(vload0)"][0]))), "uA")
        say(condition, f"bias_intended_ua_at_{level}", float(np.real(plot["intended_ua"][0])), "uA")
        say(condition, f"bias_supply_ua_at_{level}", -1e6 * float(np.real(plot["i(vdd)"][0])), "uA")
        say(condition, f"bias_own_supply_ua_at_{level}", float(np.real(plot["own_ua"][0])), "uA, outputs excluded")
    # add the output or device that the deck names for each worst case
    for name, figure in (("worst_output_error_pct", "bias_worst_output_error_pct"),
                         ("least_vds_margin_v", "bias_least_vds_margin_v")):
        where = re.search(rf"^\s*{name}\s*=\s*\S+\s*\((.*)\)", log, re.M)
        say(condition, figure, float(printed(log, name)), f"({where.group(1)})" if where else "(printed by the deck)")
    say(condition, "bias_core_gm_us", float(printed(log, "core_gm_us")), "uS (printed by the deck)")
    say(condition, "bias_ripple_na", float(printed(log, "ib0_ripple_na_20mv_1mhz")), "nA at ib0 for 20 mV at 1 MHz")
    say(condition, "bias_supply_gain_1khz_ua_per_v", float(printed(log, "supply_gain_ua_per_v_1khz")), "uA/V")


def printed_all(log, name):
    """Every value that a block deck prints under one name, in order."""
    values = [float(value) for value in re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)]
    if not values:
        raise measure.MeasurementError(f"the deck printed no {name}")
    return values


def loop_copy(text):
    """The tuning generator with its gb buffer opened at the feedback gate."""
    text, count = re.subn(r"^(xbuf_fb\s+\S+\s+)gbbuf(\s)", r"\g<1>fbprobe\g<2>", text, flags=re.M)
    if count != 1:
        raise spice.SimulationError("cannot find the gb buffer's feedback device in tune_gen")
    probe = "lbreak gbbuf fbprobe 1g\ncbreak fbprobe inject 1\nvinject inject 0 dc 0 ac 1\n"
    return text.replace(".ends tune_gen", probe + ".ends tune_gen")


def loop_folder(condition):
    """A run folder whose tune_gen has its gb buffer opened."""
    folder = spice.ROOT / "build" / "blocks" / "tune_gen" / (condition.name + "_loop")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(condition))
    netlist = folder / "cells.spice"
    texts = [(spice.CELLS / f"{cell}.spice").read_text() for cell in ("otra", "mosc_pair", "bias", "out_buffer")]
    netlist.write_text("".join(texts) + loop_copy((spice.CELLS / "tune_gen.spice").read_text()))
    return spice.RunFolder(folder, folder / "header.spice", netlist)


def block_tune_gen(condition):
    run = run_folder(condition, "tune_gen")
    log = run.run(spice.BENCHES / "blocks" / "tune_gen.sp", {"loop": 0})

    # Codes: the first plot is the DC sweep over the 32 codes
    sweep = rawfile.read(run.folder / "tune_gen.raw")[0]
    difference = np.real(sweep["dv"])
    if len(difference) != 32:
        raise measure.MeasurementError(f"the code sweep holds {len(difference)} points, not 32")
    ratios = difference[1:] / difference[:-1]
    say(condition, "tune_dv0_mv", 1e3 * difference[0], "mV")
    say(condition, "tune_dv31_mv", 1e3 * difference[-1], "mV")
    say(condition, "tune_step_ratio_least", float(np.min(ratios)), f"({np.min(ratios):.6f})")
    say(condition, "tune_step_ratio_largest", float(np.max(ratios)), f"({np.max(ratios):.6f})")

    # Gate line bias against a pair's b device
    say(condition, "tune_vb_v", float(printed(log, "vb")), "V at code 31")
    say(condition, "tune_vov_pair_b_v", float(printed(log, "vov_pair")), "V, Vb - vcm - Vt of a load pair's b device")
    say(condition, "tune_vov_replica_v", float(printed(log, "vov_replica")), "V, the replica's own")

    # Port currents
    say(condition, "tune_vref_ua", float(printed(log, "ivref_ua")), "uA steady, code 31")
    say(condition, "tune_vref_code_max_ua", float(printed(log, "ivref_code_max_ua")), "uA, most over the codes")
    say(condition, "tune_vcm_ua", float(printed(log, "ivcm_ua")), "uA steady, into the chip")
    say(condition, "tune_vcm_code_max_ua", float(printed(log, "ivcm_code_max_ua")), "uA, most over the codes")
    say(condition, "tune_vdd_ua", float(printed(log, "idd_ua")), "uA steady")

    # Line match and code settling
    for code, za, zb, match in zip((0, 15, 31), printed_all(log, "za_mag"), printed_all(log, "zb_mag"),
                                   printed_all(log, "z_match")):
        say(condition, f"tune_line_mismatch_code{code}_pct", 100 * match,
            f"% of |Z(ga)| {za / 1e3:.2f} kohm, |Z(gb)| {zb / 1e3:.2f} kohm at 1 MHz")
    say(condition, "tune_settle_31_0_us", float(printed(log, "settle_31_0_us")), "us to 1 % of dV(0)")
    say(condition, "tune_settle_0_31_us", float(printed(log, "settle_0_31_us")), "us to 1 % of dV(31)")

    # Power-up, in the order the deck runs it
    peaks = printed_all(log, "ivref_peak_ua")
    reverse = printed_all(log, "ivref_reverse_ua")
    cases = ("1us_code0", "1us_code31", "1ms_code0", "vref_late", "vref_first")
    if len(peaks) != len(cases) or len(reverse) != len(cases):
        raise measure.MeasurementError(f"the deck printed {len(peaks)} power-up peaks, not {len(cases)}")
    for case, peak, back in zip(cases, peaks, reverse):
        say(condition, f"tune_vref_peak_{case}_ua", peak, f"uA into vref, {max(back, 0):.3g} uA out")
    for code, settle in zip((0, 31), printed_all(log, "dv_settle_us")):
        say(condition, f"tune_powerup_settle_code{code}_us", settle, "us from the 1 us ramp's end to 1 % of dV")
    say(condition, "tune_vcm_vref_late_ua", float(printed(log, "ivcm_late_ua")), "uA with vdd up and vref at 0")
    say(condition, "tune_vref_first_end_ua", float(printed(log, "ivref_end_ua")), "uA with vref up and vdd at 0")

    # gb buffer loop, opened at its feedback gate
    loop_run = loop_folder(condition)
    loop_run.run(spice.BENCHES / "blocks" / "tune_gen.sp", {"loop": 1})
    loop = loop_run.raw("tune_gen_loop.raw", "ac")
    margin, crossing = measure.phase_margin(np.real(loop["frequency"]), loop["loop_gain"])
    say(condition, "tune_gb_buffer_pm_deg", margin, f"deg at {crossing / 1e6:.2f} MHz")


def block_pair_crossings(condition):
    """The pair bench at the five crossings of process and temperature, run with tt only."""
    if condition.name != "tt":
        print(f"{condition.name:22s} pair_crossings runs with the tt corner only", flush=True)
        return
    for crossing in PAIR_CROSSINGS.values():
        block_pair(crossing)


# Whole filter: the code that the trim search reaches

def block_trim(condition):
    run = run_folder(condition, "trim")
    result = bench.trimmed(run)
    say(condition, "trim_code", result.code, "(range end)" if result.at_range_end else "")
    say(condition, "trim_corner_mhz", result.corner_hz / 1e6, "MHz")
    say(condition, "default_code_corner_mhz", bench.corner_hz(run, bench.DEFAULT_CODE) / 1e6, "MHz")


CROSSING_BLOCKS = ["trim", "pair", "otra", "bias", "tune_gen", "out_buffer"]

BLOCKS = {
    "inplace": lambda condition: inplace.block(condition, run_folder, say),
    "saturation": lambda condition: inplace.block_saturation(condition, run_folder, say),
    "offset": lambda condition: inplace.block_offset(condition, run_folder, say),
    "dummies": lambda condition: inplace.block_dummies(condition, run_folder, say),
    "linear_pairs": lambda condition: inplace.block_linear_pairs(condition, run_folder, say),
    "pair": block_pair,
    "pair_mismatch": block_pair_mismatch,
    "otra": block_otra,
    "bias": block_bias,
    "tune_gen": block_tune_gen,
    "pair_crossings": block_pair_crossings,
    "out_buffer": block_out_buffer,
    "trim": block_trim,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=[])
    parser.add_argument("--crossings", action="store_true")
    parser.add_argument("--blocks", nargs="*")
    args = parser.parse_args(argv)
    known = {**CORNERS, **CROSSINGS}
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        parser.error(f"unknown corner or crossing: {', '.join(unknown)}")
    conditions = [known[name] for name in args.corners]
    if args.crossings:
        conditions += list(CROSSINGS.values())
    if args.blocks is None:
        # each block's shortest bench at the crossings, every bench at the corners
        args.blocks = CROSSING_BLOCKS if args.crossings else list(BLOCKS)
    failures = 0
    for condition in conditions:
        for name in args.blocks:
            try:
                BLOCKS[name](condition)
            except (spice.SimulationError, measure.MeasurementError, KeyError) as error:
                failures += 1
                print(f"{condition.name:22s} {name} failed: {error}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
