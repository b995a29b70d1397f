"""The model bench: the model's parameters from block simulations, held against the transistors.

At one corner it finds the trimmed code on the whole filter, simulates the
blocks that the model is made of at that code (gate lines, one pair, each
OTRA with its loads in place, the MIM capacitors, the output buffer), fits
the model, and compares the model's corner with the transistors'.
"""

import json
import re
from dataclasses import dataclass, replace

import numpy as np

from . import bench, loops, measure, model, spice, topology

DECKS = spice.BENCHES / "model"
# band over which Z(s) and Zin(s) are fitted, around the corner and the stopband row
FIT_BAND_HZ = (3e5, 3e7)
NOISE_BAND_HZ = bench.NOISE_BAND_HZ
CURVE_DEGREE = 7
# the OTRA block's port voltages, and its port currents as they enter the OTRA:
# vprobe_o carries the current that the OTRA delivers
PORT_VOLTAGES = ("v(inp)", "v(inn)", "v(out)")
PORT_CURRENTS = (("i(vprobe_p)", 1), ("i(vprobe_n)", 1), ("i(vprobe_o)", -1))


@dataclass
class Fitted:
    """The model at one corner and code, with what its blocks gave."""
    circuit: model.Filter
    buffer: object            # (frequency, response) of the output buffer
    buffer_noise: object      # (frequency, V/rtHz) of the output buffer
    figures: dict             # block figures to print
    wiring: dict = None       # the drawn core's wiring capacitors alone, within capacitors


# Block runs

def gate_voltages(run, code):
    run.run(DECKS / "gates.sp", spice.code_params(code), name=f"model_gates_code{code}")
    plot = run.raw("gates.raw")
    return float(np.real(plot["v(ga)"][0])), float(np.real(plot["v(gb)"][0]))


def mim_capacitance(run, sizes):
    """Each MIM size's capacitance at this corner, from one ac run."""
    sizes = sorted(set(sizes))
    lines = ["* MIM capacitors of the core at this corner", ".include header.spice"]
    saves = []
    for index, (width, length) in enumerate(sizes):
        lines += [f"vmim{index} n{index} 0 dc 0 ac 1",
                  f"xmim{index} n{index} 0 {topology.MIM} w={width:g} l={length:g}"]
        saves.append(f"i(vmim{index})")
    lines += [".control", "set num_threads=1", "ac lin 1 1e6 1e6", f"write mim.raw {' '.join(saves)}",
              ".endc", ".end"]
    deck = run.folder / "model_mim.sp"
    deck.write_text("\n".join(lines) + "\n")
    run.run(deck, name="model_mim")
    plot = run.raw("mim.raw", "ac")
    values = {}
    for index, size in enumerate(sizes):
        values[size] = abs(np.imag(plot[f"i(vmim{index})"][0])) / (2 * np.pi * 1e6)
        if not 1e-15 < values[size] < 1e-10:
            raise measure.MeasurementError(f"the MIM capacitor {size} reads {values[size]:g} F")
    return values


def pair_block(run, ga, gb):
    """The pair at the code's gate lines: G(va) and kappa(va) from a sweep, curves and capacitances."""
    run.run(DECKS / "pair.sp", {"va": f"{ga:.6g}", "vb": f"{gb:.6g}"}, name="model_pair")
    sweep = run.raw("pair_g.raw", "dc")
    points = len(sweep["v(s)"])
    if points % 3:
        raise measure.MeasurementError(f"the pair sweep holds {points} points, not three per gate step")
    signal = np.real(sweep["v(s)"]).reshape(-1, 3)
    gate = np.real(sweep["v(ga)"]).reshape(-1, 3)[:, 0]
    current_a = np.real(sweep["i(vdrain_a)"]).reshape(-1, 3)
    current_b = np.real(sweep["i(vdrain_b)"]).reshape(-1, 3)
    span = signal[:, 2] - signal[:, 0]
    conductance_a = (current_a[:, 2] - current_a[:, 0]) / span
    conductance_b = (current_b[:, 2] - current_b[:, 0]) / span
    g_curve = conductance_a - conductance_b
    kappa_curve = (conductance_a + conductance_b) / g_curve
    if not gate[0] < ga < gate[-1]:
        raise measure.MeasurementError(f"the a line {ga:.4f} V lies outside the pair sweep")
    g = float(np.interp(ga, gate, g_curve))
    kappa = float(np.interp(ga, gate, kappa_curve))

    curve = run.raw("pair_curve.raw", "dc")
    offset = np.real(curve["v(s)"]) - float(np.real(curve["v(s)"])[len(curve["v(s)"]) // 2])
    coefficients = {}
    for side in ("a", "b"):
        current = np.real(curve[f"i(vdrain_{side})"])
        fit = np.polynomial.polynomial.polyfit(offset, current - current[len(current) // 2], CURVE_DEGREE)
        coefficients[side] = tuple(fit[1:])

    # each terminal's capacitance, and the part of it that returns through the body
    capacitance, body = {}, {}
    for port, vector in (("s", "i(vsignal)"), ("a", "i(vdrain_a)"), ("b", "i(vdrain_b)")):
        plot = run.raw(f"pair_ac_{port}.raw", "ac")
        total = abs(np.imag(plot[vector][0])) / (2 * np.pi * 1e6)
        body[port] = abs(np.imag(plot["i(vcommon)"][0])) / (2 * np.pi * 1e6)
        if not 0 <= body[port] <= total:
            raise measure.MeasurementError(f"the pair's body takes {body[port]:g} F of {total:g} F at {port}")
        capacitance[port] = total - body[port]
    return model.Pair(g, kappa, capacitance["s"], capacitance["a"], capacitance["b"],
                      body["s"], body["a"], body["b"], coefficients["a"], coefficients["b"])


def port_state(plot):
    """The OTRA block's three port voltages and the currents into its ports, over frequency."""
    return (np.array([plot[vector] for vector in PORT_VOLTAGES]),
            np.array([sign * plot[vector] for vector, sign in PORT_CURRENTS]))


def otra_copy(netlist_text, name, extra_lines):
    """The OTRA cell of the netlist as otra_model, with its inner wiring added."""
    lines = loops.subcircuit(netlist_text, "otra")
    header = re.sub(r"\.subckt\s+otra\b", ".subckt otra_model", lines[0], flags=re.I)
    return "\n".join([f"* OTRA {name} for the model: the cell's devices and the wiring of its drawn copy",
                      header] + lines[1:-1] + extra_lines + [".ends otra_model"]) + "\n"


def fit_transresistance(frequency, transresistance):
    """Rm0, Cp and the second pole of Z(s) = Rm0 / ((1 + s Rm0 Cp)(1 + s / wp)).

    1 / Z = G0 - w^2 Cp tau + j w Cp (G0 tau is negligible), so Cp and Cp tau
    are a linear least-squares fit over the band; G0 is the real part of 1 / Z
    at 1 kHz.
    """
    rm0 = 1.0 / float(np.real(1.0 / measure.value_at(frequency, transresistance, 1e3)))
    band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    omega = 2 * np.pi * frequency[band]
    admittance = 1.0 / transresistance[band]
    weight = 1.0 / np.abs(admittance)
    rows = np.concatenate([np.column_stack([np.zeros_like(omega), -omega ** 2]),
                           np.column_stack([omega, np.zeros_like(omega)])]) * np.concatenate([weight, weight])[:, None]
    target = np.concatenate([np.real(admittance) - 1.0 / rm0, np.imag(admittance)]) * np.concatenate([weight, weight])
    (cp, cp_tau), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if cp <= 0:
        raise measure.MeasurementError(f"the OTRA's transresistance gives a capacitance of {cp:g} F")
    pole_hz = np.inf if cp_tau <= 0 else cp / cp_tau / (2 * np.pi)
    fitted = model.Otra(rm0=rm0, cp=cp, pole_hz=pole_hz)
    error = np.max(np.abs(1.0 / fitted.admittance(2j * np.pi * frequency[band]) / transresistance[band] - 1))
    return rm0, float(cp), float(pole_hz), float(error)


def fit_path_ratio(frequency, ratio):
    """e and tau_m of M(s) = (1 + e)(1 + s tau_m): e at 100 kHz, tau_m from the phase over the band."""
    mismatch = float(np.real(measure.value_at(frequency, ratio, 1e5)) - 1)
    band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    omega = 2 * np.pi * frequency[band]
    lead_part = np.imag(ratio[band] / (1 + mismatch))
    lead = float(np.sum(omega * lead_part) / np.sum(omega ** 2))
    fitted = (1 + mismatch) * (1 + 1j * omega * lead)
    error = float(np.max(np.abs(fitted - ratio[band])))
    return mismatch, lead, error


def fit_output(frequency, impedance):
    """Rout at 1 kHz and Rout_hf, the mean real part over the band."""
    rout = float(np.real(measure.value_at(frequency, impedance, 1e3)))
    band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    return rout, float(np.mean(np.real(impedance[band])))


def fit_input(frequency, impedance):
    """Rin and Lin of Zin(s) = Rin + s Lin, a least-squares fit over the band."""
    band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    omega = 2 * np.pi * frequency[band]
    rin = float(np.mean(np.real(impedance[band])))
    lin = float(np.sum(omega * np.imag(impedance[band])) / np.sum(omega ** 2))
    fitted = rin + 1j * omega * lin
    error = float(np.max(np.abs(fitted / impedance[band] - 1)))
    return rin, lin, error


def noise_split(frequency, first, second, load_first, load_second):
    """The OTRA's input current and voltage noise from its noise at two input loads.

    Each run's input-referred current at p holds both inputs' sources:
    S = 2 (i_n^2 + e_n^2 G^2), with G the input's conductance to quiet nodes.
    """
    power_first, power_second = np.abs(first) ** 2 / 2, np.abs(second) ** 2 / 2
    voltage = (power_first - power_second) / (load_first ** 2 - load_second ** 2)
    current = power_first - voltage * load_first ** 2
    if np.any(voltage < -0.05 * power_first / load_first ** 2) or np.any(current < -0.05 * power_first):
        raise measure.MeasurementError("the OTRA's noise at two input loads does not split into current and voltage")
    voltage, current = np.clip(voltage, 0, None), np.clip(current, 0, None)
    axis = tuple(float(f) for f in frequency)
    return (model.Density(axis, tuple(float(v) for v in np.sqrt(current))),
            model.Density(axis, tuple(float(v) for v in np.sqrt(voltage))))


def otra_block(run, code, name, core, netlist_text, pairs, capacitors):
    """One OTRA with its loads in place: Z(s), its p/n match, Zin(s) and its noise.

    Every pair of the core is the same cell at the same gate lines, so the
    block's feedback pair is any of them.
    """
    site = core.otras[name]
    feedback = pairs[0][1]
    load = {site.plus: 0.0, site.minus: 0.0}
    out_conductance, out_capacitance = 0.0, 0.0
    for pair_site, pair in pairs:
        for node, conductance in ((pair_site.a, pair.ga), (pair_site.b, pair.gb)):
            if node in load:
                load[node] += conductance
        if pair_site.signal == site.out:
            out_conductance += pair.ga + pair.gb
            out_capacitance += pair.c_signal
    for (first, second), value in capacitors.items():
        if site.out in (first, second):
            out_capacitance += value
    # the block's feedback pair puts its b device on p and its a device on n
    gload_p = load[site.plus] - feedback.gb
    gload_n = load[site.minus] - feedback.ga
    if min(gload_p, gload_n, out_conductance) <= 0:
        raise measure.MeasurementError(f"OTRA {name} has no load in place")
    wiring = topology.inner_capacitors(core, name)
    (run.folder / "otra_model.spice").write_text(otra_copy(netlist_text, name, wiring))
    instance = " ".join(f"{key}={value}" for key, value in core.otra_parameters[name].items())
    params = dict(spice.code_params(code), gload_p=f"{gload_p:.6g}", gload_n=f"{gload_n:.6g}",
                  gload_out=f"{out_conductance:.6g}", cload_out=f"{out_capacitance:.6g}")
    deck = (DECKS / "otra.sp").read_text().replace("vcm ib0 vdd 0 otra_model", f"vcm ib0 vdd 0 otra_model {instance}")
    path = run.folder / f"model_otra_{name}.sp"
    path.write_text(deck)
    run.run(path, params, name=f"model_otra_{name}")

    # the OTRA's own three-port: port voltages over port currents from three injections,
    # each run a column (port, run, frequency)
    states = [port_state(run.raw(f"otra_{port}.raw", "ac")) for port in ("p", "n", "o")]
    frequency = np.real(run.raw("otra_p.raw", "ac")["frequency"])
    voltages = np.stack([voltage for voltage, _ in states], axis=1)
    currents = np.stack([current for _, current in states], axis=1)
    matrix = np.einsum("ijf,jkf->ikf", voltages, np.moveaxis(np.linalg.inv(np.moveaxis(currents, 2, 0)), 0, 2))
    # each port's open-circuit response to vcm: what the ports show beyond Z times their currents
    moved, drawn = port_state(run.raw("otra_cm.raw", "ac"))
    common = moved - np.einsum("ijf,jf->if", matrix, drawn)
    through_p, through_n = matrix[2, 0], matrix[2, 1]
    rm0, cp, pole_hz, z_error = fit_transresistance(frequency, through_p)
    mismatch, lead, ratio_error = fit_path_ratio(frequency, -through_n / through_p)
    rin, lin, zin_error = fit_input(frequency, matrix[0, 0])
    rout, rout_hf = fit_output(frequency, matrix[2, 2])
    follow = float(np.real(measure.value_at(frequency, (common[0] + common[1]) / 2, 1e6)))

    first = run.raw("otra_noise_1.raw", "noise")
    second = run.raw("otra_noise_2.raw", "noise")
    noise_frequency = np.real(first["frequency"])
    current, voltage = noise_split(noise_frequency, np.real(first["inoise_spectrum"]),
                                   np.real(second["inoise_spectrum"]),
                                   gload_p + feedback.gb, gload_p / 2 + feedback.gb)
    otra = model.MeasuredOtra(rm0=rm0, cp=cp, pole_hz=pole_hz, mismatch=mismatch, mismatch_lead=lead,
                              rin=rin, lin=lin, rout=rout, rout_hf=rout_hf,
                              current_noise=current, voltage_noise=voltage,
                              inputs_follow_common=follow,
                              frequency=tuple(frequency), matrix=tuple(np.moveaxis(matrix, 2, 0)),
                              common=tuple(np.moveaxis(common, 1, 0)))
    figures = {"rm0_mohm": rm0 / 1e6, "cp_pf": cp * 1e12, "pole_mhz": pole_hz / 1e6,
               "pn_match_pct": 100 * mismatch, "pn_lead_ns": lead * 1e9, "pn_fit_error_pct": 100 * ratio_error,
               "rin_ohm": rin, "lin_uh": lin * 1e6, "rout_kohm": rout / 1e3, "rout_hf_ohm": rout_hf,
               "inputs_follow_vcm": follow, "z_fit_error_pct": 100 * z_error, "zin_fit_error_pct": 100 * zin_error,
               "in_pa": 1e12 * current(1e6), "en_nv": 1e9 * voltage(1e6)}
    return otra, figures


def buffer_block(run):
    run.run(DECKS / "buffer.sp", name="model_buffer")
    plot = run.raw("buffer_ac.raw", "ac")
    frequency = np.real(plot["frequency"])
    noise = run.raw("buffer_noise.raw", "noise")
    return (frequency, plot["v(vout)"]), (np.real(noise["frequency"]), np.real(noise["onoise_spectrum"]))


# The fitted model on file, for the datasheet's curves and budget

def _complex(values):
    values = np.asarray(values)
    return {"re": np.real(values).tolist(), "im": np.imag(values).tolist()}


def _uncomplex(item):
    return np.asarray(item["re"]) + 1j * np.asarray(item["im"])


def save(fitted, path, **extra):
    """Write the fitted model as JSON."""
    circuit = fitted.circuit
    otras = {}
    for name, (site, otra) in circuit.otras.items():
        fields = {key: getattr(otra, key) for key in model.Otra.__dataclass_fields__
                  if key not in ("current_noise", "voltage_noise")}
        otras[name] = {"site": [site.plus, site.minus, site.out], "fitted": fields,
                       "frequency": list(otra.frequency), "matrix": _complex(otra.matrix),
                       "common": _complex(otra.common),
                       "noise": {"frequency": list(otra.current_noise.frequency),
                                 "current": list(otra.current_noise.values),
                                 "voltage": list(otra.voltage_noise.values)}}
    pair = circuit.pairs[0][1]
    data = {
        "otras": otras,
        "pair": {key: getattr(pair, key) for key in model.Pair.__dataclass_fields__},
        "pair_sites": [[site.name, site.signal, site.a, site.b] for site, _ in circuit.pairs],
        "capacitors": [[first, second, value] for (first, second), value in circuit.capacitors.items()],
        "temperature_c": circuit.temperature_c,
        "common_resistance": circuit.common_resistance,
        "buffer": {"frequency": list(np.real(fitted.buffer[0])), "response": _complex(fitted.buffer[1])},
        "buffer_noise": {"frequency": list(np.real(fitted.buffer_noise[0])),
                         "density": list(np.real(fitted.buffer_noise[1]))},
        "figures": {key: value for key, value in fitted.figures.items() if isinstance(value, (float, int, str))},
        "wiring": [[first, second, value] for (first, second), value in (fitted.wiring or {}).items()],
    }
    data.update(extra)
    path.write_text(json.dumps(data, default=float))


def load(path):
    """The fitted model and the extra fields that save wrote."""
    data = json.loads(path.read_text())
    otras = {}
    for name, item in data["otras"].items():
        noise = item["noise"]
        fields = dict(item["fitted"])
        otra = model.MeasuredOtra(**fields,
                                  current_noise=model.Density(tuple(noise["frequency"]), tuple(noise["current"])),
                                  voltage_noise=model.Density(tuple(noise["frequency"]), tuple(noise["voltage"])),
                                  frequency=tuple(item["frequency"]), matrix=tuple(_uncomplex(item["matrix"])),
                                  common=tuple(_uncomplex(item["common"])))
        otras[name] = (model.OtraSite(name, *item["site"]), otra)
    pair_fields = dict(data["pair"])
    for key in ("curve_a", "curve_b"):
        pair_fields[key] = tuple(pair_fields[key])
    pair = model.Pair(**pair_fields)
    pairs = [(model.PairSite(*site), pair) for site in data["pair_sites"]]
    capacitors = {(first, second): value for first, second, value in data["capacitors"]}
    circuit = model.Filter(otras, pairs, capacitors, temperature_c=data["temperature_c"],
                           common_resistance=data["common_resistance"])
    buffer = (np.asarray(data["buffer"]["frequency"]), _uncomplex(data["buffer"]["response"]))
    buffer_noise = (np.asarray(data["buffer_noise"]["frequency"]), np.asarray(data["buffer_noise"]["density"]))
    return Fitted(circuit, buffer, buffer_noise, data["figures"]), data


# The model at one code

def common_source_resistance():
    """The resistance through which the benches feed vcm, read from the ac deck."""
    match = re.search(r"^rcommon\s+\S+\s+vcm\s+(\S+)", (spice.BENCHES / "ac.sp").read_text(), re.M)
    if not match:
        raise measure.MeasurementError("the ac deck feeds vcm through no rcommon")
    return topology.number(match.group(1))


def core_of(run):
    text = run.netlist.read_text()
    if "wave_core" in spice.defined_cells(text):
        return topology.extracted_core(text), "extracted"
    return topology.schematic_core(), "schematic"


def fit(run, corner, code):
    """Simulate the blocks at this corner and code, and build the model."""
    text = run.netlist.read_text()
    core, source = core_of(run)
    ga, gb = gate_voltages(run, code)
    pair = pair_block(run, ga, gb)
    sizes = [size for units in core.mim.values() for size in units]
    unit_values = mim_capacitance(run, sizes)

    def units(width, length):
        return unit_values[(width, length)]

    capacitors = topology.network_capacitors(core, units)
    wiring = topology.network_capacitors(topology.Core(core.otras, core.otra_parameters, core.otra_paths,
                                                       core.pairs, {}, core.wiring), units)
    pairs = [(site, pair) for site in core.pairs]
    otras, figures = {}, {"ga_v": ga, "gb_v": gb, "pair_g_us": pair.g * 1e6, "pair_kappa": pair.kappa,
                          "pair_c_signal_ff": pair.c_signal * 1e15, "pair_c_a_ff": pair.c_a * 1e15,
                          "pair_c_b_ff": pair.c_b * 1e15}
    for name in core.otras:
        otra, otra_figures = otra_block(run, code, name, core, text, pairs, capacitors)
        otras[name] = (core.otras[name], otra)
        for key, value in otra_figures.items():
            figures[f"{name}_{key}"] = value
    buffer, buffer_noise = buffer_block(run)
    circuit = model.Filter(otras, pairs, capacitors, temperature_c=corner.temp,
                           common_resistance=common_source_resistance())
    figures["core_from"] = source
    return Fitted(circuit, buffer, buffer_noise, figures, wiring)


def buffer_at(fitted, frequency):
    """The output buffer's measured response at each frequency."""
    return np.array([measure.value_at(fitted.buffer[0], fitted.buffer[1], f) for f in np.atleast_1d(frequency)])


def response(fitted, frequency):
    """The model's output over its input, with the buffer's measured response."""
    frequency = np.atleast_1d(frequency)
    return model.response(fitted.circuit, frequency) * buffer_at(fitted, frequency)


def corner_hz(fitted):
    frequency = np.geomspace(1e5, 4e7, 600)
    return measure.corner_frequency(frequency, response(fitted, frequency), bench.REFERENCE_HZ)


def noise_densities(fitted, frequency):
    """The model's output noise density squared (V^2/Hz) at each frequency, by group of sources.

    The core's sources pass through the buffer; the buffer adds its own.
    """
    buffer = np.abs(buffer_at(fitted, frequency))
    groups = {}
    for name, power in model.output_noise(fitted.circuit, frequency).items():
        group = "pairs" if name.startswith("pair") else name.split()[0] + " " + name.split()[-1]
        groups[group] = groups.get(group, 0) + power * buffer ** 2
    groups["buffer"] = np.interp(np.log(frequency), np.log(fitted.buffer_noise[0]), fitted.buffer_noise[1]) ** 2
    return groups


def noise_rms(fitted):
    """The model's integrated output noise over the row's band, with each share (V rms)."""
    frequency = np.geomspace(*NOISE_BAND_HZ, 240)
    integrated = {name: float(np.sqrt(np.trapezoid(power, frequency)))
                  for name, power in noise_densities(fitted, frequency).items()}
    return float(np.sqrt(sum(value ** 2 for value in integrated.values()))), integrated


def bench_model(run, corner):
    result = bench.trimmed(run)
    frequency, gain = bench.response(run, result.code)
    transistor_corner = measure.corner_frequency(frequency, gain, bench.REFERENCE_HZ)
    fitted = fit(run, corner, result.code)
    model_corner = corner_hz(fitted)
    bench.say("transistor_corner_mhz", transistor_corner / 1e6)
    bench.say("model_corner_mhz", model_corner / 1e6)
    bench.say("corner_error_pct", abs(100 * (model_corner / transistor_corner - 1)))
    # the fitted equations alone, without the measured three-ports
    equations = replace(fitted, circuit=fitted.circuit.parametric())
    bench.say("equations_corner_error_pct", 100 * (corner_hz(equations) / transistor_corner - 1))

    passband = float(measure.db(response(fitted, [bench.REFERENCE_HZ])[0]))
    bench.say("model_gain_db", passband)
    bench.say("model_atten_db", passband - float(measure.db(response(fitted, [bench.STOP_HZ])[0])))
    transistor_passband = measure.gain_db(frequency, gain, bench.REFERENCE_HZ)
    bench.say("transistor_gain_db", transistor_passband)
    bench.say("transistor_atten_db", transistor_passband - measure.gain_db(frequency, gain, bench.STOP_HZ))
    total, shares = noise_rms(fitted)
    bench.say("model_noise_uvrms", 1e6 * total)
    for name, value in shares.items():
        bench.say("model_noise_" + name.replace(" ", "_") + "_uvrms", 1e6 * value)
    bench.say("model_thd_dbc", model.thd_dbc(fitted.circuit, bench.THD_PEAK_V))
    for key, value in fitted.figures.items():
        if isinstance(value, float):
            bench.say(key, value)
    save(fitted, run.folder / "model.json", corner=corner.name, code=result.code,
         transistor=_complex(gain) | {"frequency": list(frequency)}, netlist=fitted.figures["core_from"])
    bench.note(f"the model's blocks are schematic cells; its core's capacitors come from the "
               f"{fitted.figures['core_from']} netlist; model.json holds the fitted model")
