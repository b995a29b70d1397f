"""The datasheet's tables, error budget and curves, from one sign-off run.

Reads RUN/spec/values.csv and, for each corner, the model bench's folder
RUN/spec/model/CORNER (model.json, header.spice, cells.spice). Writes the
generated tables doc/datasheet_tables.rst and the curves doc/datasheet_*.png.
The responses at all 32 codes are fresh ngspice runs in build/datasheet, one
folder and one process for each corner, and give the corner's steps in
doc/datasheet_steps.rst.

    python3 -m shelf_ladder.datasheet --run build/signoff/shelf_ladder --label "..."
"""

import argparse
import csv
import json
import multiprocessing
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import bench, measure, model, model_bench, spice, trim

CORNERS = ("tt", "slow_cold", "fast_hot")
TARGET_HZ = bench.TARGET_HZ
NOISE_LIMIT_UV = 300.0
THD_LIMIT_DBC = -40.0
GAIN_LIMIT_DB = 0.5
CORNER_LIMIT_PCT = 5.0

# The rows of the specification in the order of its text, with their limits as written there
ROWS = [
    ("corner", "-3 dB corner, trimmed", "3.8 to 4.2 MHz", "MHz"),
    ("gain", "passband gain at 100 kHz", "0 +- 0.5 dB", "dB"),
    ("gain_mismatch", "passband gain, mismatch", "0 +- 0.5 dB", "dB"),
    ("attenuation", "attenuation at 12 MHz", ">= 24 dB", "dB"),
    ("thd", "THD, 150 mV peak, 1 MHz", "<= -40 dBc", "dBc"),
    ("thd_mismatch", "THD, mismatch", "<= -40 dBc", "dBc"),
    ("psrr", "supply rejection, 20 mV at 1 MHz", ">= 30 dB", "dB"),
    ("noise", "output noise, 10 kHz to 8 MHz", "<= 300 uVrms", "uVrms"),
    ("supply_current", "supply current, tt, 1.8 V", "<= 2 mA", "mA"),
    ("function_typical", "function margin, tt", ">= 0 dB", "dB"),
    ("function", "function margin", ">= 0 dB", "dB"),
    ("otra_stability", "least OTRA phase margin", ">= 50 degrees", "deg"),
    ("buffer_stability", "buffer phase margin", ">= 60 degrees", "deg"),
    ("startup", "bias start-up (current within 5 %), 1 us and 1 ms ramps", "<= 20 us", "us"),
    ("model_agreement", "model corner against the transistors'", "<= 3 %", "%"),
    ("model_gain", "model passband gain", "0 +- 0.5 dB", "dB"),
    ("corner_mismatch_slow_cold", "-3 dB corner, trimmed, mismatch at slow_cold", "3.8 to 4.2 MHz", "MHz"),
    ("thd_typical", "THD at tt (stretch)", "<= -50 dBc", "dBc"),
    ("offset", "untrimmed output offset (stretch; sigma <= 3 mV)", "sigma <= 3 mV", "mV"),
]
REPORTS = [
    ("corner_untrimmed", "untrimmed corner, code 18", "MHz"),
    ("corner_step", "mean corner step per code, codes 0 to 31", "%"),
    ("drift_cold", "drift to -40 C at the 27 C code", "%"),
    ("drift_hot", "drift to 85 C at the 27 C code", "%"),
]

# The imperfections that the budget takes away one at a time
PARTS = [
    ("transresistance", "OTRA transresistance (finite Z, Cp, poles)"),
    ("ratio", "OTRA p/n path ratio M(s)"),
    ("inputs", "OTRA input impedance"),
    ("output", "OTRA output impedance"),
    ("common", "OTRA response to vcm and its 100 ohm source"),
    ("wiring", "wiring between the core's signal nets (the OTRAs' inner wiring stays in their blocks)"),
    ("pair_capacitance", "pair capacitance (gates and body)"),
]


def read_values(path):
    """{row: {where: value}} from signoff's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return values


def without(circuit, part, wiring):
    """The model with one imperfection taken away."""
    if part in ("transresistance", "ratio", "inputs", "output"):
        return circuit.idealized(part)
    if part == "common":
        return replace(circuit.idealized("common"), common_resistance=0.0)
    if part == "wiring":
        capacitors = dict(circuit.capacitors)
        for key, value in wiring.items():
            capacitors[key] = capacitors.get(key, 0.0) - value
        return circuit.with_capacitors(capacitors)
    if part == "pair_capacitance":
        return circuit.with_pairs(c_signal=0.0, c_a=0.0, c_b=0.0, body_signal=0.0, body_a=0.0, body_b=0.0)
    raise ValueError(part)


def budget(fitted, data):
    """Each part's share of the corner, the passband gain and the THD, and the noise by source."""
    wiring = {(first, second): value for first, second, value in data.get("wiring", [])}
    corner = model_bench.corner_hz(fitted)
    gain = float(measure.db(model_bench.response(fitted, [bench.REFERENCE_HZ])[0]))
    thd = model.thd_dbc(fitted.circuit, bench.THD_PEAK_V)
    shares = []
    for part, label in PARTS:
        reduced = without(fitted.circuit, part, wiring)
        other = replace(fitted, circuit=reduced)
        shares.append((label,
                       100 * (corner / model_bench.corner_hz(other) - 1),
                       gain - float(measure.db(model_bench.response(other, [bench.REFERENCE_HZ])[0])),
                       model.thd_dbc(reduced, bench.THD_PEAK_V)))
    odd = fitted.circuit.with_pairs(
        curve_a=tuple(c if k % 2 == 0 else 0.0 for k, c in enumerate(fitted.circuit.pairs[0][1].curve_a)),
        curve_b=tuple(c if k % 2 == 0 else 0.0 for k, c in enumerate(fitted.circuit.pairs[0][1].curve_b)))
    noise_total, noise_shares = model_bench.noise_rms(fitted)
    return {"corner_hz": corner, "gain_db": gain, "thd_dbc": thd, "shares": shares,
            "odd_thd_dbc": model.thd_dbc(odd, bench.THD_PEAK_V),
            "ideal_otra_thd_dbc": model.thd_dbc(fitted.circuit.idealized(
                "transresistance", "ratio", "inputs", "output", "common"), bench.THD_PEAK_V),
            "noise_uv": 1e6 * noise_total, "noise_shares": {k: 1e6 * v for k, v in noise_shares.items()}}


# Tables

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def read_status(path):
    """{row: met, missed or stretch} from signoff's report.json."""
    spec = json.loads(path.read_text())["checks"]["spec"]
    status = {item["name"]: "met" if item["status"] == "pass" else "missed" for item in spec["items"]}
    for text in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (\w+)", text)
        if match:
            status[match.group(1)] = "stretch, " + ("missed" if match.group(2) == "missed" else "printed")
    return status


def fmt(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def row_cells(values, row):
    """min, typ, max, every corner's figure and the mismatch spread of one row."""
    found = values.get(row, {})
    # a mismatch run's samples; a statistic over them (offset's sigma) is the row's figure
    samples = [value for where, value in found.items() if re.search(r"sample \d", where)]
    present = {where: value for where, value in found.items() if not re.search(r"sample \d", where)}
    if not present and not samples:
        return ["not measured", "", "", "", ""]
    spread = f"{min(samples):.3g} to {max(samples):.3g} ({len(samples)} samples)" if samples else ""
    if not present:
        return ["", "", "", "", spread]
    typical = [value for where, value in present.items() if re.split(r"[ ,]", where)[0] == "tt"]
    return [fmt(min(present.values())), fmt(typical[0]) if len(typical) == 1 else "",
            fmt(max(present.values())), ", ".join(f"{where} {fmt(value)}" for where, value in present.items()),
            spread]


def write_tables(values, status, budgets, models, label, path):
    parts = [f".. This file is generated by shelf_ladder/datasheet.py from {label}; do not edit it.\n"]
    parts.append("Rows of the specification\n" + "~" * 25 + "\n\n"
                 f"Every figure is from {label}: the core extracted from its layout, bias, tune_gen and "
                 "out_buffer from their schematics. Typical is tt; minimum and maximum are over tt, "
                 "slow_cold and fast_hot; the mismatch runs are 10 samples at tt (30 for offset), and "
                 "10 at slow_cold for the trimmed corner.\n\n")
    rows = []
    for row, name, limit, unit in ROWS:
        cells = row_cells(values, row)
        rows.append([name, limit, unit] + cells + [status.get(row, "not judged")])
    parts.append(table(["row", "limit", "unit", "min", "typ", "max", "by corner", "mismatch", "status"], rows))
    parts.append("\nA missed row stands in signoff/pending with its cause. model_gain and corner_mismatch_slow_cold "
                 "are the project's own rows: the model's passband gain held to the specification's gain limit, "
                 "and the trimmed corner of each mismatch sample at slow_cold held to the corner's window. "
                 "The start-up row times the bias block's output current to within 5 % of its final value, on "
                 "the bias block with tune_gen and diode loads. The decoupled gate lines, and with them the "
                 "corner, take up to 20 us after the supply ramp to settle, so the function bench measures from "
                 "26 us.\n")
    parts.append("\nReport rows\n" + "~" * 11 + "\n\n")
    rows = [[name, unit] + row_cells(values, row)[:4] for row, name, unit in REPORTS]
    parts.append(table(["row", "unit", "min", "typ", "max", "by corner"], rows))

    parts.append("\nModel against transistors\n" + "~" * 25 + "\n\n"
                 f"The model bench at each corner of {label}, at the code that its own trim search "
                 "chose. Model figures come from the model; transistor figures from the same bench's ac "
                 "run on the extracted core, and noise and THD from the sign-off rows.\n\n")
    rows = []
    for corner in CORNERS:
        figures = models[corner]["figures_printed"]
        rows.append([corner, str(models[corner]["code"]),
                     f"{figures['model_corner_mhz']:.3f} / {figures['transistor_corner_mhz']:.3f}",
                     f"{figures['corner_error_pct']:.2f}",
                     f"{figures['model_gain_db']:.2f} / {figures['transistor_gain_db']:.2f}",
                     f"{figures['model_atten_db']:.1f} / {figures['transistor_atten_db']:.1f}",
                     f"{budgets[corner]['noise_uv']:.0f} / {fmt(values.get('noise', {}).get(corner))}",
                     f"{budgets[corner]['thd_dbc']:.1f} / {fmt(values.get('thd', {}).get(corner))}"])
    parts.append(table(["corner", "code", "corner, MHz, model / transistors", "error, %",
                        "gain, dB", "attenuation, dB", "noise, uVrms", "THD, dBc"], rows))

    parts.append("\nFitted parameters\n" + "~" * 17 + "\n\n"
                 f"What the model bench fitted from its block runs in {label}, for each OTRA at tt, with "
                 "the range over the three corners below each column's name. Rm0 and Rout are the "
                 "OTRA's own, unloaded; e and tau_m are the n path's match and lead, M(s) = (1 + e)(1 + s "
                 "tau_m); Rin is the mean input resistance over 0.3 to 30 MHz.\n\n")
    keys = [("rm0_mohm", "Rm0, Mohm"), ("cp_pf", "Cp, pF"), ("pole_mhz", "pole, MHz"), ("pn_match_pct", "e, %"),
            ("pn_lead_ns", "tau_m, ns"), ("rin_ohm", "Rin, ohm"), ("rout_hf_ohm", "Rout above the pole, ohm"),
            ("inputs_follow_vcm", "inputs per volt of vcm"), ("in_pa", "i_n at 1 MHz, pA/rtHz"),
            ("en_nv", "e_n at 1 MHz, nV/rtHz")]
    names = list(models["tt"]["fitted"].circuit.otras)
    header = ["OTRA"]
    for key, title in keys:
        spread = [models[corner]["figures_printed"].get(f"{name}_{key}") for corner in CORNERS for name in names]
        spread = [value for value in spread if value is not None]
        header.append(f"{title} ({fmt(min(spread))} to {fmt(max(spread))})" if spread else title)
    rows = [[name] + [fmt(models["tt"]["figures_printed"].get(f"{name}_{key}")) for key, _ in keys] for name in names]
    parts.append(table(header, rows))
    rows = [[corner, fmt(models[corner]["figures_printed"].get("ga_v"), 4), fmt(models[corner]["figures_printed"].get("gb_v"), 4),
             fmt(models[corner]["figures_printed"].get("pair_g_us")), fmt(models[corner]["figures_printed"].get("pair_kappa"))]
            for corner in CORNERS]
    parts.append("\nThe pair at each corner's trimmed code:\n\n")
    parts.append(table(["corner", "ga, V", "gb, V", "G, uS", "kappa"], rows))

    parts.append("\nError budget\n" + "~" * 12 + "\n\n"
                 "From the model at each corner and its trimmed code. Each part is taken away alone. The "
                 "table gives how far the part moves the corner (the corner with it over the corner without "
                 "it, less one, in %; the integrating capacitors' sizing and the trim take this up), how "
                 "much it adds to the passband gain (dB), and the THD with the part gone (dBc). The corner "
                 "left after the trim is the transistors' corner row.\n\n")
    for corner in CORNERS:
        entry = budgets[corner]
        rows = [[label_, f"{shift:+.2f}", f"{gain:+.3f}", f"{thd:.1f}"] for label_, shift, gain, thd in entry["shares"]]
        left = values.get("corner", {}).get(corner)
        left_pct = None if left is None else 100 * (left * 1e6 / TARGET_HZ - 1)
        rows.append(["whole model", f"corner {entry['corner_hz'] / 1e6:.3f} MHz",
                     f"gain {entry['gain_db']:+.3f} (limit +-{GAIN_LIMIT_DB}, margin "
                     f"{GAIN_LIMIT_DB - abs(entry['gain_db']):.2f})",
                     f"{entry['thd_dbc']:.1f} (limit {THD_LIMIT_DBC:.0f}, margin {THD_LIMIT_DBC - entry['thd_dbc']:.1f})"])
        parts.append(f"\n{corner}\n\n")
        parts.append(table(["part taken away", "corner shift, %", "gain change, dB", "THD without it, dBc"], rows))
        parts.append(f"\nAfter the trim the corner is {fmt(left, 4)} MHz on the transistors, "
                     f"{left_pct:+.2f} % against the +-{CORNER_LIMIT_PCT:g} % limit. "
                     if left_pct is not None else "\nThe transistors' corner row has no figure. ")
        parts.append(f"The pairs' odd-order curvature alone gives {entry['odd_thd_dbc']:.1f} dBc through the "
                     f"real OTRAs, and all the pairs' curvature through ideal OTRAs gives "
                     f"{entry['ideal_otra_thd_dbc']:.1f} dBc; the rest is the pairs' even-order common "
                     "current that the OTRAs pass.\n\n")
        rows = [[name, f"{value:.0f}"] for name, value in entry["noise_shares"].items()]
        rows.append(["total", f"{entry['noise_uv']:.0f} (limit {NOISE_LIMIT_UV:.0f}, margin "
                              f"{NOISE_LIMIT_UV - entry['noise_uv']:.0f})"])
        parts.append(table(["noise source", "uVrms"], rows))
    path.write_text("".join(parts))


# Curves

def code_responses(args):
    """The transistors' response at all 32 codes in one corner's folder."""
    corner, folder, settings, out = args
    # Run under the sign-off run's ngspice settings, as its benches run; without
    # them a corner can differ by about 1 %
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / ".spiceinit").write_text(settings.read_text())
    run = spice.RunFolder(out, folder / "header.spice", folder / "cells.spice")
    responses = {}
    for code in range(trim.LAST_CODE + 1):
        frequency, gain = bench.response(run, code)
        responses[code] = (np.asarray(frequency), np.asarray(gain))
    return corner, responses


def write_steps(responses, label, path):
    """The corner at both code ends and its steps, at each corner, from the 32-code responses."""
    rows = []
    for corner in CORNERS:
        corners = [measure.corner_frequency(*responses[corner][code], bench.REFERENCE_HZ)
                   for code in range(trim.LAST_CODE + 1)]
        steps = [100 * (corners[code + 1] / corners[code] - 1) for code in range(trim.LAST_CODE)]
        rows.append([corner, f"{corners[0] / 1e6:.3f}", f"{corners[-1] / 1e6:.3f}",
                     f"{measure.mean_step_pct(corners[0], corners[-1], trim.LAST_CODE):.2f}",
                     f"{min(steps):.2f}", f"{max(steps):.2f}"])
    text = (f".. This file is generated by shelf_ladder/datasheet.py from {label}; do not edit it.\n\n"
            f"The -3 dB corner at each code on the extracted core, from the 32-code responses of {label}.\n\n")
    text += table(["corner", "code 0, MHz", "code 31, MHz", "mean step, %", "least step, %", "largest step, %"], rows)
    path.write_text(text)


def plot_response(responses, models, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        chosen = models[corner]["code"]
        for code, (frequency, gain) in sorted(responses[corner].items()):
            axis.semilogx(frequency / 1e6, measure.db(gain), color="0.75" if code != chosen else "C0",
                          lw=0.6 if code != chosen else 1.6, zorder=1 if code != chosen else 3)
        fitted = models[corner]["fitted"]
        frequency = np.geomspace(1e5, 3e7, 300)
        axis.semilogx(frequency / 1e6, measure.db(model_bench.response(fitted, frequency)), "C3--", lw=1.2,
                      label=f"model, code {chosen}", zorder=4)
        axis.axhline(-3.01, color="0.5", lw=0.5)
        axis.axvline(4, color="0.5", lw=0.5)
        axis.set_title(f"{corner}: 32 codes, code {chosen} in blue")
        axis.set_xlabel("frequency, MHz")
        axis.set_xlim(0.1, 30)
        axis.set_ylim(-45, 3)
        axis.grid(True, which="both", lw=0.3)
        axis.legend(loc="lower left", fontsize=7)
    axes[0].set_ylabel("vout / vin, dB (extracted core)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_noise(models, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.2), sharey=True)
    frequency = np.geomspace(*bench.NOISE_BAND_HZ, 120)
    for axis, corner in zip(axes, CORNERS):
        groups = model_bench.noise_densities(models[corner]["fitted"], frequency)
        total = sum(groups.values())
        for name, power in groups.items():
            axis.loglog(frequency / 1e6, 1e9 * np.sqrt(power), lw=1, label=name)
        axis.loglog(frequency / 1e6, 1e9 * np.sqrt(total), "k", lw=1.5, label="total")
        axis.set_ylim(1, 1000)
        axis.set_title(f"{corner} (model)")
        axis.set_xlabel("frequency, MHz")
        axis.grid(True, which="both", lw=0.3)
    axes[0].set_ylabel("output noise, nV/rtHz")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_thd(models, values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    peaks = np.linspace(0.02, 0.3, 29)
    for index, corner in enumerate(CORNERS):
        circuit = models[corner]["fitted"].circuit
        axis.plot(1e3 * peaks, [model.thd_dbc(circuit, peak) for peak in peaks], f"C{index}-", label=f"model {corner}")
        measured = values.get("thd", {}).get(corner)
        if measured is not None:
            axis.plot(150, measured, f"C{index}o", label=f"transistors {corner}")
    axis.axhline(THD_LIMIT_DBC, color="0.4", lw=0.6)
    axis.set_xlabel("output peak at 1 MHz, mV")
    axis.set_ylabel("THD, dBc")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", default="build/signoff/shelf_ladder")
    parser.add_argument("--label", required=True, help="the run that made the figures, as the documents name it")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--without-responses", action="store_true",
                        help="write the tables and the model's curves, and leave the 32-code responses as they are")
    args = parser.parse_args(argv)
    run = Path(args.run)
    doc = Path(args.doc)
    values = read_values(run / "spec" / "values.csv")
    status = read_status(run / "report.json")
    models, budgets = {}, {}
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        fitted, data = model_bench.load(folder / "model.json")
        printed = {}
        for line in (folder / "command.log").read_text().splitlines():
            name, _, value = line.partition(" = ")
            try:
                printed[name.strip()] = float(value)
            except ValueError:
                continue
        missing = {"model_corner_mhz", "transistor_corner_mhz", "corner_error_pct"} - set(printed)
        if missing:
            raise SystemExit(f"{folder / 'command.log'} lacks {', '.join(sorted(missing))}")
        models[corner] = {"fitted": fitted, "code": data["code"], "figures_printed": printed}
        budgets[corner] = budget(fitted, data)
        print(f"{corner}: budget done", file=sys.stderr, flush=True)
    write_tables(values, status, budgets, models, args.label, doc / "datasheet_tables.rst")
    plot_noise(models, doc / "datasheet_noise.png")
    plot_thd(models, values, doc / "datasheet_thd.png")
    if args.without_responses:
        print("the 32-code responses were not run; doc/datasheet_response.png and doc/datasheet_steps.rst "
              "are left as they were", file=sys.stderr)
        return 0
    settings = run / "spice" / ".spiceinit"
    if not settings.is_file():
        raise SystemExit(f"the sign-off run has no ngspice settings at {settings}")
    jobs = [(corner, run / "spec" / "model" / corner, settings, Path("build") / "datasheet" / corner)
            for corner in CORNERS]
    with multiprocessing.Pool(len(jobs)) as pool:
        responses = dict(pool.map(code_responses, jobs))
    plot_response(responses, models, doc / "datasheet_response.png")
    write_steps(responses, args.label, doc / "datasheet_steps.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
