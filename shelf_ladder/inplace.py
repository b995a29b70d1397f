"""The seven OTRAs measured in place, in the whole filter at its trimmed code.

Each OTRA gets 0 V probes on its inputs and output and a supply of its own,
in copies of the section cells written to the run folder. The probes carry
the OTRA's real currents, so its transresistance, input impedance and
capacitance Cp come from the filter's own operating point and loads.
"""

import re

import numpy as np

from . import bench, measure, spice

OTRAS = {
    # name: (cell, instance, section instance)
    "c1_y": ("wave_c1", "xotra_y", "xc1"),
    "c1_b2": ("wave_c1", "xotra_b2", "xc1"),
    "l2_x": ("wave_l2", "xotra_x", "xl2"),
    "l2_b1": ("wave_l2", "xotra_b1", "xl2"),
    "l2_b2": ("wave_l2", "xotra_b2", "xl2"),
    "c3_y": ("wave_c3", "xotra_y", "xc3"),
    "c3_b1": ("wave_c3", "xotra_b1", "xc3"),
}


def probed_cells(folder):
    """Write section copies with probes and a supply of its own on every OTRA; return the include file."""
    texts = {cell: (spice.CELLS / f"{cell}.spice").read_text() for cell in spice.HIGHER_CELLS}
    for name, (cell, instance, _) in OTRAS.items():
        pattern = re.compile(rf"^{instance}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+vdd\s+(.*)$", re.M)
        match = pattern.search(texts[cell])
        if not match:
            raise spice.SimulationError(f"cannot find {instance} in {cell}")
        plus, minus, out, common, bias, rest = match.groups()
        line = f"{instance} {name}_p {name}_n {name}_o {common} {bias} vdd_{name} {rest}"
        probes = (f"vip_{name} {plus} {name}_p 0\n"
                  f"vin_{name} {minus} {name}_n 0\n"
                  f"vout_{name} {name}_o {out} 0\n"
                  f"vsup_{name} vdd_{name} vdd dc 0 ac {{sac_{name}}}\n")
        texts[cell] = texts[cell][:match.start()] + line + texts[cell][match.end():]
        texts[cell] = texts[cell].replace(f".ends {cell}", probes + f".ends {cell}")
    lines = [(folder / "design.spice").read_text().splitlines()[0]]
    for cell, text in texts.items():
        path = folder / f"inplace_{cell}.spice"
        path.write_text(text)
        lines.append(f".include {path}")
    include = folder / "cells_inplace.spice"
    include.write_text("\n".join(lines) + "\n")
    return include


def vectors():
    names = []
    for name, (_, _, section) in OTRAS.items():
        names += [f"i(v.xdut.xcore.{section}.vip_{name})", f"i(v.xdut.xcore.{section}.vin_{name})",
                  f"v(xdut.xcore.{section}.{name}_p)", f"v(xdut.xcore.{section}.{name}_n)",
                  f"v(xdut.xcore.{section}.{name}_o)"]
    return names


def deck(include, supply=None):
    """A whole-filter ac deck: the signal drives vin, or one OTRA's own supply is rippled."""
    text = (spice.BENCHES / "ac.sp").read_text()
    text = text.replace(".include design.spice", f".include {include}")
    params = " ".join(f"sac_{name}={1 if name == supply else 0}" for name in OTRAS)
    text = text.replace(".include params.spice", f".param {params}\n.include params.spice")
    if supply:
        text = text.replace("vsignal sig 0 dc {vcm} ac 1", "vsignal sig 0 dc {vcm}")
    saves = " ".join(vectors() + ["v(vin)", "v(vout)"])
    name = f"inplace_{supply or 'signal'}"
    text = re.sub(r"\.control.*\.endc", f".control\nset num_threads=1\nsave {saves}\nac dec 20 1e2 1e8\n"
                  f"write {name}.raw {saves}\n.endc", text, flags=re.S)
    return name, text


def measure_inplace(run, code):
    """Loaded Rm0, Cp and input impedances of each OTRA, and each one's supply gain at the output."""
    include = probed_cells(run.folder)
    results = {}
    name, text = deck(include)
    path = run.folder / f"{name}.sp"
    path.write_text(text)
    run.run(path, spice.code_params(code), name=name)
    plot = run.raw(f"{name}.raw", "ac")
    frequency = np.real(plot["frequency"])
    passband = abs(measure.value_at(frequency, plot["v(vout)"] / plot["v(vin)"], 1e5))
    for otra, (_, _, section) in OTRAS.items():
        base = f"xdut.xcore.{section}"
        into_p = plot[f"i(v.{base}.vip_{otra})"]
        into_n = plot[f"i(v.{base}.vin_{otra})"]
        transresistance = plot[f"v({base}.{otra}_o)"] / (into_p - into_n)
        rm0 = abs(measure.value_at(frequency, transresistance, 1e3))
        rm_2mhz = abs(measure.value_at(frequency, transresistance, 2e6))
        results[otra] = {
            "rm0_mohm": rm0 / 1e6,
            "cp_pf": 1e12 / (2 * np.pi * 2e6 * rm_2mhz),
            "zin_p_2mhz_ohm": abs(measure.value_at(frequency, plot[f"v({base}.{otra}_p)"] / into_p, 2e6)),
            "zin_n_2mhz_ohm": abs(measure.value_at(frequency, plot[f"v({base}.{otra}_n)"] / into_n, 2e6)),
        }
    for otra in OTRAS:
        name, text = deck(include, supply=otra)
        path = run.folder / f"{name}.sp"
        path.write_text(text)
        run.run(path, spice.code_params(code), name=name)
        plot = run.raw(f"{name}.raw", "ac")
        frequency = np.real(plot["frequency"])
        # the output ripple per volt of this OTRA's supply, referred to the passband gain
        results[otra]["supply_gain_1mhz_db"] = measure.gain_db(frequency, plot["v(vout)"] / passband, 1e6)
    return results


def block(condition, run_folder, say):
    run = run_folder(condition, "inplace")
    result = bench.trimmed(run)
    say(condition, "inplace_code", result.code)
    total = 0.0
    for otra, figures in measure_inplace(run, result.code).items():
        for key, value in figures.items():
            say(condition, f"{otra}_{key}", value)
        total += 10 ** (figures["supply_gain_1mhz_db"] / 20)
    # the seven add nearly in phase, so their magnitudes bound the sum
    say(condition, "supply_gain_sum_1mhz_db", 20 * np.log10(total), "dB (magnitudes added)")


# Headroom of every OTRA device at the THD peaks

def otra_devices():
    """(instance, model) of every transistor in the OTRA cell."""
    text = (spice.CELLS / "otra.spice").read_text()
    return re.findall(r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\w+fet\w*)", text, re.M)


def saturation_saves():
    saves = []
    for _, (_, instance, section) in OTRAS.items():
        for device, model in otra_devices():
            for quantity in ("vds", "vdsat"):
                saves.append(f"@m.xdut.xcore.{section}.{instance}.{device}.m{model}[{quantity}]")
    return saves


def block_saturation(condition, run_folder, say):
    run = run_folder(condition, "saturation")
    result = bench.trimmed(run)
    frequency, gain = bench.response(run, result.code, from_source=True)
    amplitude = bench.THD_PEAK_V / abs(measure.value_at(frequency, gain, 1e6))
    saves = " ".join(["v(vout)"] + saturation_saves())
    text = (spice.BENCHES / "thd.sp").read_text()
    text = re.sub(r"\.control.*\.endc", f".control\nset num_threads=1\nsave {saves}\ntran 2n 8u 0 2n\n"
                  f"write saturation.raw\n.endc", text, flags=re.S)
    path = run.folder / "saturation.sp"
    path.write_text(text)
    run.run(path, dict(spice.code_params(result.code), amplitude=f"{amplitude:.6g}"), name="saturation")
    wave = run.raw("saturation.raw", "tran")
    margins = {}
    for name in wave.variables:
        match = re.match(r"v\(@m\.xdut\.xcore\.(\w+)\.(\w+)\.(x\w+)\.m\S+\[vds\]\)", name)
        if not match:
            continue
        vds = np.abs(np.real(wave[name]))
        vdsat = np.abs(np.real(wave[name.replace("[vds]", "[vdsat]")]))
        margins[f"{match.group(1)}.{match.group(2)}.{match.group(3)}"] = float(np.min(vds - vdsat))
    if not margins:
        raise measure.MeasurementError("the run saved no OTRA operating points")
    for rank, (device, margin) in enumerate(sorted(margins.items(), key=lambda item: item[1])[:8], 1):
        say(condition, f"least_vds_margin_{rank}_v", margin, device)


# Input offset of each OTRA in place, over fixed-seed mismatch samples

def block_offset(condition, run_folder, say, samples=30):
    offsets = {name: [] for name in OTRAS}
    for seed in range(1, samples + 1):
        run = run_folder(condition, "offset", seed, mismatch=True)
        include = probed_cells(run.folder)
        name, text = deck(include)
        text = re.sub(r"ac dec 20 1e2 1e8", "op", text)
        text = text.replace(f"write {name}.raw", f"write offset.raw")
        path = run.folder / "offset.sp"
        path.write_text(text)
        run.run(path, spice.code_params(bench.DEFAULT_CODE), name="offset")
        plot = run.raw("offset.raw")
        for otra, (_, _, section) in OTRAS.items():
            base = f"xdut.xcore.{section}"
            difference = np.real(plot[f"v({base}.{otra}_p)"][0] - plot[f"v({base}.{otra}_n)"][0])
            offsets[otra].append(float(difference))
    for otra, values in offsets.items():
        say(condition, f"{otra}_input_offset_sigma_mv", 1e3 * float(np.std(values, ddof=1)), f"mV over {samples} samples")


# Even-order term of the filter with each dummy pair taken out in turn

DUMMIES = {
    # OTRA: (cell, dummy instance)
    "c1_y": ("wave_c1", "xpair_y_dummy"),
    "c1_b2": ("wave_c1", "xpair_b2_dummy"),
    "l2_x": ("wave_l2", "xpair_x_dummy"),
    "l2_b1": ("wave_l2", "xpair_b1_dummy"),
    "l2_b2": ("wave_l2", "xpair_b2_dummy"),
    "c3_b1": ("wave_c3", "xpair_b1_dummy"),
}


def thd_run(run, code, amplitude, include=None, name="thd"):
    """Harmonics of the output for a run of the THD deck, optionally with other cells."""
    text = (spice.BENCHES / "thd.sp").read_text()
    if include:
        text = text.replace(".include design.spice", f".include {include}")
    text = text.replace("write thd.raw", f"write {name}.raw")
    path = run.folder / f"{name}.sp"
    path.write_text(text)
    run.run(path, dict(spice.code_params(code), amplitude=f"{amplitude:.6g}"), name=name)
    wave = run.raw(f"{name}.raw", "tran")
    time, output = wave["time"], wave["v(vout)"]
    first = abs(measure.tone(time, output, 1e6, 3e-6, 8e-6))
    second = abs(measure.tone(time, output, 2e6, 3e-6, 8e-6))
    return measure.thd_dbc(time, output, 1e6, 3e-6, 8e-6), float(measure.db(second / first))


def thd_amplitude(run):
    result = bench.trimmed(run)
    frequency, gain = bench.response(run, result.code, from_source=True)
    return result.code, bench.THD_PEAK_V / abs(measure.value_at(frequency, gain, 1e6))


def block_dummies(condition, run_folder, say):
    run = run_folder(condition, "dummies")
    code, amplitude = thd_amplitude(run)
    thd, hd2 = thd_run(run, code, amplitude)
    say(condition, "all_dummies_thd_dbc", thd)
    say(condition, "all_dummies_hd2_dbc", hd2)
    for otra, (cell, dummy) in DUMMIES.items():
        texts = {name: (spice.CELLS / f"{name}.spice").read_text() for name in spice.HIGHER_CELLS}
        texts[cell], count = re.subn(rf"^{dummy}\s.*$", f"* {dummy} taken out", texts[cell], flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"cannot find {dummy} in {cell}")
        lines = [(run.folder / "design.spice").read_text().splitlines()[0]]
        for name, text in texts.items():
            path = run.folder / f"nodummy_{otra}_{name}.spice"
            path.write_text(text)
            lines.append(f".include {path}")
        include = run.folder / f"nodummy_{otra}.spice"
        include.write_text("\n".join(lines) + "\n")
        thd, hd2 = thd_run(run, code, amplitude, include, name=f"thd_nodummy_{otra}")
        say(condition, f"without_{otra}_dummy_thd_dbc", thd)
        say(condition, f"without_{otra}_dummy_hd2_dbc", hd2)


# The OTRAs' own distortion: pairs replaced by linear resistors into one input

LINEAR_PAIR = """* pair replaced by a resistor into its a input, for the OTRAs' own distortion
.subckt mosc_pair s p n ga gb b
rdiff s p {rpair}
.ends mosc_pair
"""


def block_linear_pairs(condition, run_folder, say):
    run = run_folder(condition, "linear_pairs")
    code, amplitude = thd_amplitude(run)
    thd, hd2 = thd_run(run, code, amplitude)
    say(condition, "real_pairs_thd_dbc", thd)
    # the same filter whose OTRAs see only the difference current, at the trimmed pair conductance
    result = bench.trimmed(run)
    netlist = run.folder / "cells.spice"
    original = netlist.read_text()
    start = original.index(".subckt mosc_pair")
    end = original.index(".ends mosc_pair") + len(".ends mosc_pair")
    netlist.write_text(original[:start] + LINEAR_PAIR.replace("{rpair}", "5k") + original[end:])
    try:
        thd, hd2 = thd_run(run, result.code, amplitude, name="thd_linear")
    finally:
        netlist.write_text(original)
    say(condition, "difference_current_only_thd_dbc", thd)
    say(condition, "difference_current_only_hd2_dbc", hd2)
