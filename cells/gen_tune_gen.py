# Tuning generator netlist

import pathlib
import sys

# String targets
# 15 uA keeps the string under 20 uA with res low at -40 C.
VREF = 1.5
VB = 1.27
STEP = 1.04
CODES = 32
STRING_CURRENT = 15e-6

# res_high_po model, body plus one contact head per finger
BODY_SHEET = 325.0
HEAD_SHEET = 345.8312
HEAD_WIDTH_EXTRA = 0.1558
BODY_LENGTH_EXTRA = 0.247
GRID = 0.005

# Resistor fingers
STEP_WIDTH = 5.73
STEP_TARGET_LENGTH = 8.0
BOTTOM_WIDTH = 2.85
BOTTOM_TARGET_LENGTH = 8.0

# Transistors
SWITCH_P = (8.0, 0.35)
SWITCH_N = (2.0, 0.15)
INVERTER_P = (2.0, 0.35)
INVERTER_N = (1.0, 0.15)

# Line isolation and decoupling
ISOLATION_WIDTH = 1.41
ISOLATION_TARGET_LENGTH = 8.0
ISOLATION_GA = 12e3
ISOLATION_GB = 5e3
DECAP_SIDE = 30.0
DECAP_COUNT = 8
MIM_AREA_CAP = 2e-15
MIM_EDGE = 0.15

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# The netlist goes beside this script unless a path is given.
OUTPUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent / "tune_gen.spice"


def effective_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def finger_resistance(width, length):
    weff = effective_width(width)
    head = HEAD_SHEET / (weff + HEAD_WIDTH_EXTRA)
    return head + BODY_SHEET * (length + BODY_LENGTH_EXTRA) / weff


def finger_length(width, resistance):
    weff = effective_width(width)
    head = HEAD_SHEET / (weff + HEAD_WIDTH_EXTRA)
    length = (resistance - head) * weff / BODY_SHEET - BODY_LENGTH_EXTRA
    return round(length / GRID) * GRID


def series_fingers(width, target_length, resistance):
    fingers = max(1, round(resistance / finger_resistance(width, target_length)))
    return fingers, finger_length(width, resistance / fingers)


def mos(name, drain, gate, source, body, model, size):
    width, length = size
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def resistor(name, top, bottom, width, length):
    return f"{name} {top} {bottom} vss {RES} w={width:g} l={length:.3f}"


def plan_string():
    dv0 = (VREF - VB) / STEP ** CODES
    unit = (STEP - 1) * dv0 / STRING_CURRENT
    segments = []
    for index in range(CODES):
        target = unit * STEP ** index
        fingers = max(1, round(finger_resistance(STEP_WIDTH, STEP_TARGET_LENGTH) / target))
        segments.append((target, fingers, finger_length(STEP_WIDTH, target * fingers)))
    offset = dv0 / STRING_CURRENT
    bottom = VB / STRING_CURRENT
    return (dv0, segments,
            (offset,) + series_fingers(STEP_WIDTH, STEP_TARGET_LENGTH, offset),
            (bottom,) + series_fingers(BOTTOM_WIDTH, BOTTOM_TARGET_LENGTH, bottom))


def check_string(segments, offset, bottom):
    steps = [finger_resistance(STEP_WIDTH, length) / fingers for _, fingers, length in segments]
    offset_value = finger_resistance(STEP_WIDTH, offset[2]) * offset[1]
    bottom_value = finger_resistance(BOTTOM_WIDTH, bottom[2]) * bottom[1]
    total = bottom_value + offset_value + sum(steps)
    dv = [offset_value]
    for value in steps[:-1]:
        dv.append(dv[-1] + value)
    ratios = [dv[k + 1] / dv[k] for k in range(CODES - 1)]
    step_error = max(abs(steps[k] / segments[k][0] - 1) for k in range(CODES))
    return VREF / total, ratios, step_error


def buffer_lines():
    lines = ["* code buffers",
             f"* inverters {INVERTER_P[0]:g}/{INVERTER_P[1]:g} and {INVERTER_N[0]:g}/{INVERTER_N[1]:g}: "
             "edges of a few ns into 32 switch gates"]
    for bit in range(5):
        lines.append(mos(f"xbpa{bit}", f"sel{bit}_b", f"code{bit}", "vdd", "vdd", PFET_LVT, INVERTER_P))
        lines.append(mos(f"xbna{bit}", f"sel{bit}_b", f"code{bit}", "vss", "vss", NFET, INVERTER_N))
        lines.append(mos(f"xbpb{bit}", f"sel{bit}", f"sel{bit}_b", "vdd", "vdd", PFET_LVT, INVERTER_P))
        lines.append(mos(f"xbnb{bit}", f"sel{bit}", f"sel{bit}_b", "vss", "vss", NFET, INVERTER_N))
    return lines


def string_lines(segments, offset, bottom):
    lines = ["* resistor string",
             "* Every finger is cut near 8 um long, with fingers in parallel where a step needs it. "
             "The contact heads then take the same share of each step, and the ratios hold over corners."]

    # Write the top segment and the 4% steps
    for index in reversed(range(CODES)):
        target, fingers, length = segments[index]
        upper = "vref" if index == CODES - 1 else f"tap{index + 1}"
        what = "top segment" if index == CODES - 1 else f"step {index} to {index + 1}"
        plural = "finger" if fingers == 1 else "fingers in parallel"
        lines.append(f"* {what}: {target:.1f} ohm as {fingers} {plural}")
        for finger in range(fingers):
            lines.append(resistor(f"xrs{index}_{finger}", upper, f"tap{index}", STEP_WIDTH, length))

    # Write the offset from gb to code 0
    target, fingers, length = offset
    lines.append(f"* dV0 offset: {target:.0f} ohm as {fingers} fingers in series, cut like the steps")
    nodes = ["tap0"] + [f"off{k}" for k in range(1, fingers)] + ["tapb"]
    for finger in range(fingers):
        lines.append(resistor(f"xro{finger}", nodes[finger], nodes[finger + 1], STEP_WIDTH, length))

    # Write the bottom from gb to vss
    target, fingers, length = bottom
    lines.append(f"* bottom: {target / 1e3:.2f} kohm as {fingers} fingers in series, near 8 um for a like "
                 f"head share, {BOTTOM_WIDTH:g} um wide so that the poly width bias moves Vb under 0.2%")
    nodes = ["tapb"] + [f"bot{k}" for k in range(1, fingers)] + ["vss"]
    for finger in range(fingers):
        lines.append(resistor(f"xrb{finger}", nodes[finger], nodes[finger + 1], BOTTOM_WIDTH, length))
    return lines


def tree_node(level, index):
    if level == 0:
        return f"tap{index}"
    if level == 5:
        return "gasel"
    return f"t{level}_{index}"


def gate(name, left, right, pgate, ngate):
    return [mos(f"xp{name}", left, pgate, right, "vref", PFET_LVT, SWITCH_P),
            mos(f"xn{name}", left, ngate, right, "vss", NFET_LVT, SWITCH_N)]


def tree_lines():
    lines = ["* selection tree",
             f"* PMOS {SWITCH_P[0]:g}/{SWITCH_P[1]:g}: about 0.9 kohm at 1.34 V with vdd 1.62 V, ss cold",
             f"* NMOS {SWITCH_N[0]:g}/{SWITCH_N[1]:g} kept small because it conducts little at 1.3 to 1.5 V",
             "* The PMOS n-wells sit at vref rather than vdd. "
             "A tap diffusion then never forward-biases when vref comes up before vdd."]
    for level in range(5):
        for index in range(2 ** (4 - level)):
            out = tree_node(level + 1, index)
            low = tree_node(level, 2 * index)
            high = tree_node(level, 2 * index + 1)
            lines += gate(f"{level}_{2 * index}", low, out, f"sel{level}", f"sel{level}_b")
            lines += gate(f"{level}_{2 * index + 1}", high, out, f"sel{level}_b", f"sel{level}")
    return lines


def chain_lines():
    lines = ["* gb chain",
             "* five always-on gates of the tree's size, for the same switch resistance as the ga path"]
    nodes = ["tapb", "gb1", "gb2", "gb3", "gb4", "gbsel"]
    for stage in range(5):
        lines += gate(f"b{stage}", nodes[stage], nodes[stage + 1], "vss", "vdd")
    return lines


def isolation_lines():
    lines = ["* line isolation",
             "* A fixed series resistance dominates both lines, so that the signal coupled from the filter "
             "gates lands alike on ga and gb at every code. gb gets 7 kohm less because its tap already "
             "sees about 13 kohm against 0.6 to 10 kohm at the ga taps."]
    for line, target in (("ga", ISOLATION_GA), ("gb", ISOLATION_GB)):
        fingers, length = series_fingers(ISOLATION_WIDTH, ISOLATION_TARGET_LENGTH, target)
        lines.append(f"* {line}: {target / 1e3:g} kohm as {fingers} fingers in series")
        nodes = [f"{line}sel"] + [f"{line}iso{k}" for k in range(1, fingers)] + [line]
        for finger in range(fingers):
            lines.append(resistor(f"xri{line}{finger}", nodes[finger], nodes[finger + 1],
                                  ISOLATION_WIDTH, length))
    return lines


def decap_lines():
    total = DECAP_COUNT * MIM_AREA_CAP * (DECAP_SIDE + MIM_EDGE) ** 2
    lines = ["* decoupling",
             f"* {DECAP_COUNT} squares of {DECAP_SIDE:g} um per line, {total * 1e12:.1f} pF beside "
             "the filter gates: code 31 to 0 settles in about 8 us at ss cold"]
    for line in ("ga", "gb"):
        for index in range(DECAP_COUNT):
            lines.append(f"xc{line}{index} {line} vss {MIM} w={DECAP_SIDE:g} l={DECAP_SIDE:g}")
    return lines


def wire_lines():
    # the selected taps run the height of the string to the isolation resistors
    return ["* wire loads"] + [f"cw{line}sel {line}sel vss 20f" for line in ("ga", "gb")]


# Plan the string
print("planning the resistor string")
dv0, segments, offset, bottom = plan_string()
current, ratios, step_error = check_string(segments, offset, bottom)
print(f"dV0 = {dv0 * 1e3:.3f} mV, dV(31) = {dv0 * STEP ** 31 * 1e3:.2f} mV")
print(f"string current = {current * 1e6:.2f} uA at the nominal sheet resistance")
print(f"step ratio from {min(ratios):.5f} to {max(ratios):.5f}")
print(f"largest step segment error from the grid = {step_error * 100:.3f} %")

# Assemble the netlist
print("writing the netlist")
body = ["* Tuning voltage generator",
        "* Generated by cells/gen_tune_gen.py",
        ".subckt tune_gen vref code4 code3 code2 code1 code0 ga gb vdd vss"]
for part in (buffer_lines(), string_lines(segments, offset, bottom), tree_lines(),
             chain_lines(), isolation_lines(), decap_lines(), wire_lines()):
    body += part
body.append(".ends tune_gen")
OUTPUT.write_text("\n".join(body) + "\n")
print(f"wrote {OUTPUT} with {sum(1 for line in body if line.startswith('x'))} devices")
