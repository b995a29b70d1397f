"""Block benches and corner crossings, run outside sign-off.

These runs feed the design review and the model. They make their own model
headers from the kit, in the form that signoff gives its benches.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, measure, rawfile, spice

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

def gate_voltages(code=bench.DEFAULT_CODE, vref=1.5):
    """Nominal gate-line voltages of the tuning string at one code."""
    vb = 1.27 * vref / 1.5
    dv0 = 0.23 / 1.04 ** 32
    return vb + dv0 * 1.04 ** code, vb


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


def block_pair(condition):
    run = run_folder(condition, "pair")
    va, vb = gate_voltages()
    run.run(spice.BENCHES / "blocks" / "pair.sp", {"va": va, "vb": vb, "peak": 0.155})
    sweep = run.raw("pair_dc.raw", "dc")
    signal = sweep["v(s)"] - 0.5
    # the drain sources take the pair's currents in at their + terminals
    difference = sweep["i(vdrain_a)"] - sweep["i(vdrain_b)"]
    common = sweep["i(vdrain_a)"] + sweep["i(vdrain_b)"]
    conductance = np.gradient(difference, signal)
    centre = np.argmin(np.abs(signal))
    say(condition, "pair_g_us", 1e6 * conductance[centre], "uS")
    say(condition, "pair_kappa", np.gradient(common, signal)[centre] / conductance[centre])
    for edge in (-0.155, 0.155):
        index = np.argmin(np.abs(signal - edge))
        say(condition, f"pair_g_change_at_{edge * 1e3:+.0f}mv", 100 * (conductance[index] / conductance[centre] - 1), "%")
    wave = run.raw("pair_tran.raw", "tran")
    current = wave["i(vdrain_a)"] - wave["i(vdrain_b)"]
    say(condition, "pair_thd_dbc", measure.thd_dbc(wave["time"], current, 1e6, 1e-6, 3e-6))
    margins = saturation_margins(wave, triode=True)
    device, margin = min(margins.items(), key=lambda item: item[1])
    say(condition, "pair_least_triode_margin_v", margin, f"V ({device})")


def block_pair_mismatch(condition, samples=20):
    va, vb = gate_voltages()
    values = []
    for seed in range(1, samples + 1):
        run = run_folder(condition, "pair", seed, mismatch=True)
        run.run(spice.BENCHES / "blocks" / "pair.sp", {"va": va, "vb": vb, "peak": 0.155})
        sweep = run.raw("pair_dc.raw", "dc")
        signal = sweep["v(s)"] - 0.5
        difference = sweep["i(vdrain_a)"] - sweep["i(vdrain_b)"]
        values.append(np.gradient(difference, signal)[np.argmin(np.abs(signal))])
    values = np.array(values)
    say(condition, "pair_g_sigma_pct", 100 * np.std(values, ddof=1) / np.mean(values), f"% of {samples} samples")


# OTRA in place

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

    noise = run.raw("otra_noise.raw", "noise")
    noise_frequency = np.real(noise["frequency"])
    output = abs(measure.value_at(noise_frequency, noise["onoise_spectrum"], 1e6))
    say(condition, "otra_current_noise_pa", 1e12 * output / abs(measure.value_at(frequency, through_p, 1e6)), "pA/rtHz")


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


def block_tune_gen(condition):
    run = run_folder(condition, "tune_gen")
    run.run(spice.BENCHES / "blocks" / "tune_gen.sp")
    # the first plot is the DC sweep over the 32 codes
    sweep = rawfile.read(run.folder / "tune_gen.raw")[0]
    difference = np.real(sweep["dv"])
    ratios = difference[1:] / difference[:-1]
    say(condition, "tune_dv0_mv", 1e3 * difference[0], "mV")
    say(condition, "tune_dv31_mv", 1e3 * difference[-1], "mV")
    say(condition, "tune_step_ratio_least", float(np.min(ratios)))
    say(condition, "tune_step_ratio_largest", float(np.max(ratios)))
    say(condition, "tune_vref_ua", 1e6 * float(np.max(np.abs(np.real(sweep["i(vivref)"])))), "uA")


# Whole filter: the code that the trim search reaches

def block_trim(condition):
    run = run_folder(condition, "trim")
    result = bench.trimmed(run)
    say(condition, "trim_code", result.code, "(range end)" if result.at_range_end else "")
    say(condition, "trim_corner_mhz", result.corner_hz / 1e6, "MHz")
    say(condition, "default_code_corner_mhz", bench.corner_hz(run, bench.DEFAULT_CODE) / 1e6, "MHz")


BLOCKS = {
    "pair": block_pair,
    "pair_mismatch": block_pair_mismatch,
    "otra": block_otra,
    "bias": block_bias,
    "tune_gen": block_tune_gen,
    "out_buffer": block_out_buffer,
    "trim": block_trim,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=[])
    parser.add_argument("--crossings", action="store_true")
    parser.add_argument("--blocks", nargs="*", default=list(BLOCKS))
    args = parser.parse_args(argv)
    conditions = [CORNERS[name] for name in args.corners]
    if args.crossings:
        conditions += list(CROSSINGS.values())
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
