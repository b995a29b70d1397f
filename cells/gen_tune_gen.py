# Tuning generator netlist

import pathlib
import sys

# String targets
# Each pair works into an OTRA input of about 1 kohm, so the corner follows a
# tap's height r above gb only as r / (1 + COMPRESSION r). The taps are spaced
# for STEP in the corner, not in ga - gb. The corner's own compression runs from
# 0.36 at fast_hot to 0.48 at slow_cold. 0.378 with this top segment trims tt,
# slow_cold and fast_hot just under 4 MHz, where the short stopband has the most
# margin at 12 MHz.
STEP = 1.04
COMPRESSION = 0.378
TOP_SEGMENT = 0.065
CODES = 32
STRING_RESISTANCE = 72e3

# Replica drain reference, as a fraction of vref - vcm
# 6.65 % puts Vb about 20 mV under the pairs' HD2 null at tt, and the top code
# then reaches 4.4 MHz at slow_cold, room for that corner's mismatch spread.
REPLICA_DRAIN_FRACTION = 0.0665
DIVIDER_RESISTANCE = 1e6

# res_high_po model, body plus one contact head per finger
BODY_SHEET = 325.0
HEAD_SHEET = 345.8312
HEAD_WIDTH_EXTRA = 0.1558
BODY_LENGTH_EXTRA = 0.247
GRID = 0.005

# Resistor fingers
STEP_WIDTH = 5.73
STEP_TARGET_LENGTH = 8.0
DIVIDER_WIDTH = 0.69
DIVIDER_TARGET_LENGTH = 20.0
ISOLATION_WIDTH = 1.41
ISOLATION_TARGET_LENGTH = 8.0

# Transistors
ERROR_INPUT = (24.0, 12.0)
ERROR_LOAD = (8.0, 16.0)
SWITCH_P = (8.0, 0.35)
SWITCH_N = (2.0, 0.15)
INVERTER_P = (2.0, 0.35)
INVERTER_N = (1.0, 0.15)

# gb buffer compensation
BUFFER_CC_SIDE = 35.0
BUFFER_RZ = 40e3
BUFFER_OUT = (2.0, 4.0)

# Line isolation and decoupling
ISOLATION = 20e3
DECAP_SIDE = 30.0
DECAP_COUNT = 22
GB_TRIM_SIDE = 34.0
MIM_AREA_CAP = 2e-15
MIM_EDGE = 0.15

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET_NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"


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


def mim(name, top, bottom, side):
    return f"{name} {top} {bottom} {MIM} w={side:g} l={side:g}"


def mim_value(side):
    return MIM_AREA_CAP * (side + MIM_EDGE) ** 2


def chain(prefix, nodes, width, length):
    return [resistor(f"{prefix}{index}", nodes[index], nodes[index + 1], width, length)
            for index in range(len(nodes) - 1)]


def tap_fractions():
    """Each tap's height above gb as a fraction of vref - gb, codes 0 to 31."""
    top = 1.0 - TOP_SEGMENT
    corner_top = top / (1.0 + COMPRESSION * top)
    fractions = []
    for code in range(CODES):
        corner = corner_top * STEP ** (code - CODES + 1)
        fractions.append(corner / (1.0 - COMPRESSION * corner))
    return fractions


def plan_string():
    # segment k joins tap k to tap k + 1, and the top one joins tap 31 to vref
    heights = tap_fractions() + [1.0]
    segments = []
    for index in range(CODES):
        target = STRING_RESISTANCE * (heights[index + 1] - heights[index])
        segments.append((target,) + series_fingers(STEP_WIDTH, STEP_TARGET_LENGTH, target))
    offset = STRING_RESISTANCE * heights[0]
    return segments, (offset,) + series_fingers(STEP_WIDTH, STEP_TARGET_LENGTH, offset)


def check_string(segments, offset):
    steps = [finger_resistance(STEP_WIDTH, length) * fingers for _, fingers, length in segments]
    below = [finger_resistance(STEP_WIDTH, offset[2]) * offset[1]]
    for value in steps[:-1]:
        below.append(below[-1] + value)
    total = below[-1] + steps[-1]
    heights = [value / total for value in below]
    tap_error = max(abs(height / planned - 1) for height, planned in zip(heights, tap_fractions()))
    ratios = [heights[k + 1] / heights[k] for k in range(CODES - 1)]
    return total, heights, ratios, tap_error


def plan_divider():
    # vref to vx to vcm to vss; the vcm tap carries no current when vref - vcm is twice vcm
    unit = finger_resistance(DIVIDER_WIDTH, DIVIDER_TARGET_LENGTH)
    upper = round(DIVIDER_RESISTANCE * (1 - REPLICA_DRAIN_FRACTION) / unit)
    upper_length = finger_length(DIVIDER_WIDTH, unit)
    top = upper * finger_resistance(DIVIDER_WIDTH, upper_length)
    middle_target = top * REPLICA_DRAIN_FRACTION / (1 - REPLICA_DRAIN_FRACTION)
    middle_fingers = max(1, round(middle_target / unit))
    middle_length = finger_length(DIVIDER_WIDTH, middle_target / middle_fingers)
    middle = middle_fingers * finger_resistance(DIVIDER_WIDTH, middle_length)
    bottom_fingers = round((top + middle) / 2 / unit)
    bottom_length = finger_length(DIVIDER_WIDTH, (top + middle) / 2 / bottom_fingers)
    return ((upper, upper_length), (middle_fingers, middle_length), (bottom_fingers, bottom_length),
            middle / (top + middle))


def bias_lines():
    return ["* bias",
            "* 10 uA diode at L = 2, as in the OTRA",
            mos("xbias", "ib", "ib", "vss", "vss", NFET, (4.0, 2.0)),
            "* 2.5 uA into the PMOS bias line",
            mos("xbias_pline", "pbias", "ib", "vss", "vss", NFET, (1.0, 2.0)),
            mos("xbias_pdiode", "pbias", "pbias", "vdd", "vdd", PFET_LVT, (2.0, 2.0))]


def replica_lines(divider):
    (upper, upper_length), (middle, middle_length), (bottom, bottom_length), fraction = divider
    lines = ["* replica",
             "* The lower device has the pair's length, width bin, source and body, and sits in",
             "* triode under a saturated twin. Holding its drain at a fixed fraction of vref - vcm",
             "* above vcm fixes its overdrive within a few mV at every corner, whatever the mobility.",
             mos("xreplica", "rmid", "vrep", "vcm", "vcm", NFET_LVT, (7.0, 5.5)),
             mos("xreplica_top", "vrep", "vrep", "rmid", "rmid", NFET_LVT, (7.0, 5.5)),
             "* 16/4 stays saturated under vrep at 1.62 V and matches its diode",
             mos("xrep_src", "vrep", "pg", "vdd", "vdd", PFET_LVT, (16.0, 4.0)),
             mos("xrep_diode", "pg", "pg", "vdd", "vdd", PFET_LVT, (16.0, 4.0)),
             "* The sink returns the replica current from vcm, and its twin sets the source",
             "* current, so that vcm sees only their mismatch.",
             mos("xrep_set", "pset", "ctl", "vss", "vss", NFET_LVT, (4.0, 4.0)),
             mos("xrep_sink", "vcm", "ctl", "vss", "vss", NFET_LVT, (4.0, 4.0)),
             "* cascode from vrep, which holds the twin's drain near vcm like the sink's",
             mos("xrep_cas", "pg", "vrep", "pset", "pset", NFET_LVT, (2.0, 4.0)),
             "* start-up",
             "* Until the error amplifier takes over, ctl stays low and the detector holds 1 uA",
             "* on pg. That is under the least replica current, so the loop always ends in control.",
             "* The detector copies the sink, so once running it takes ten times its 0.25 uA pull-up.",
             mos("xstart_pull", "sdet", "pbias", "vdd", "vdd", PFET_LVT, (0.42, 4.0)),
             mos("xstart_sense", "sdet", "ctl", "vss", "vss", NFET_LVT, (4.0, 4.0)),
             mos("xstart", "pg", "sdet", "slim", "vss", NFET, (1.0, 1.0)),
             mos("xstart_lim", "slim", "ib", "vss", "vss", NFET, (0.42, 2.0)),
             "* drain reference",
             f"* {fraction * 1e2:.2f} % of vref - vcm. The tap on vcm carries no current at 1.5 V and 0.5 V."]
    nodes = ["vref"] + [f"dtop{k}" for k in range(1, upper)] + ["vx"]
    lines += chain("xrdtop", nodes, DIVIDER_WIDTH, upper_length)
    nodes = ["vx"] + [f"dmid{k}" for k in range(1, middle)] + ["vcm"]
    lines += chain("xrdmid", nodes, DIVIDER_WIDTH, middle_length)
    nodes = ["vcm"] + [f"dbot{k}" for k in range(1, bottom)] + ["vss"]
    lines += chain("xrdbot", nodes, DIVIDER_WIDTH, bottom_length)
    lines += [mim("xcvx", "vx", "vss", 20.0),
              "* error amplifier",
              "* PMOS input for the 0.57 V common mode, 2.5 uA tail",
              "* Large devices, because the replica multiplies the offset by 3.4 into Vb,",
              "* and a line 10 mV high takes 4 % off ga - gb at slow_cold.",
              mos("xerr_tail", "etail", "pbias", "vdd", "vdd", PFET_LVT, (2.0, 2.0)),
              mos("xerr_ref", "eload", "vx", "etail", "etail", PFET_LVT, ERROR_INPUT),
              mos("xerr_sense", "ctl", "rmid", "etail", "etail", PFET_LVT, ERROR_INPUT),
              mos("xerr_load", "eload", "eload", "vss", "vss", NFET_LVT, ERROR_LOAD),
              mos("xerr_mirror", "ctl", "eload", "vss", "vss", NFET_LVT, ERROR_LOAD),
              "* 0.8 pF dominant pole, 66 degrees or more near 0.5 MHz",
              mim("xcctl", "ctl", "vss", 20.0)]
    return lines


def buffer_lines():
    lines = ["* gb buffer",
             "* NMOS input at vrep, 5 uA tail",
             mos("xbuf_tail", "btail", "ib", "vss", "vss", NFET, (2.0, 2.0)),
             mos("xbuf_fb", "bload", "gbbuf", "btail", "vss", NFET_LVT, (8.0, 4.0)),
             mos("xbuf_in", "bout", "vrep", "btail", "vss", NFET_LVT, (8.0, 4.0)),
             "* wide loads leave the input pair 0.25 V at 1.62 V, long for the 0.3 to 0.6 V",
             "* between the diode and the output",
             mos("xbuf_load", "bload", "bload", "vdd", "vdd", PFET_LVT, (32.0, 8.0)),
             mos("xbuf_mirror", "bout", "bload", "vdd", "vdd", PFET_LVT, (32.0, 8.0)),
             "* The output device is a standard-threshold NMOS so that its gate sits near 0.85 V,",
             "* where the input pair's drain stays in saturation. It sinks the string current.",
             mos("xbuf_out", "gbbuf", "bout", "vss", "vss", NFET, BUFFER_OUT),
             "* Miller compensation",
             f"* {mim_value(BUFFER_CC_SIDE) * 1e12:.2f} pF, and {BUFFER_RZ / 1e3:g} kohm to put its zero "
             "past the output pole",
             mim("xbuf_cc", "bout", "bzero", BUFFER_CC_SIDE)]
    fingers, length = series_fingers(ISOLATION_WIDTH, ISOLATION_TARGET_LENGTH, BUFFER_RZ)
    nodes = ["bzero"] + [f"bzero{k}" for k in range(1, fingers)] + ["gbbuf"]
    lines += chain("xbuf_rz", nodes, ISOLATION_WIDTH, length)
    lines += ["* pre-charge",
              "* 30 uA from vdd lifts gbbuf while the buffer cannot reach vrep. The enable falls once",
              "* the buffer sinks, since bout then rises past the detector's threshold. Both series",
              "* devices are native so that they pass gbbuf up to Vb at 1.62 V. The one on vref keeps",
              "* gbbuf about 0.3 V below a late vref, and the one on the enable keeps vref from",
              "* feeding vdd when vdd is late.",
              mos("xpre_src", "pre1", "pbias", "vdd", "vdd", PFET_LVT, (24.0, 2.0)),
              mos("xpre_en", "pre1", "pren", "pre2", "vss", NFET_NATIVE, (4.0, 0.6)),
              mos("xpre_vref", "pre2", "vref", "gbbuf", "vss", NFET_NATIVE, (4.0, 0.6)),
              "* enable detector, 0.25 uA pull-up",
              mos("xpre_pull", "pren", "pbias", "vdd", "vdd", PFET_LVT, (0.42, 4.0)),
              mos("xpre_sense", "pren", "bout", "vss", "vss", NFET_LVT, (1.0, 1.0))]
    return lines


def code_buffer_lines():
    lines = ["* code buffers",
             f"* inverters {INVERTER_P[0]:g}/{INVERTER_P[1]:g} and {INVERTER_N[0]:g}/{INVERTER_N[1]:g} "
             "into the switch gates of both trees"]
    for bit in range(5):
        lines.append(mos(f"xbpa{bit}", f"sel{bit}_b", f"code{bit}", "vdd", "vdd", PFET_LVT, INVERTER_P))
        lines.append(mos(f"xbna{bit}", f"sel{bit}_b", f"code{bit}", "vss", "vss", NFET, INVERTER_N))
        lines.append(mos(f"xbpb{bit}", f"sel{bit}", f"sel{bit}_b", "vdd", "vdd", PFET_LVT, INVERTER_P))
        lines.append(mos(f"xbnb{bit}", f"sel{bit}", f"sel{bit}_b", "vss", "vss", NFET, INVERTER_N))
    return lines


def string_lines(segments, offset, prefix, top, bottom):
    lines = []

    # Write the top segment and the steps
    for index in reversed(range(CODES)):
        target, fingers, length = segments[index]
        upper = top if index == CODES - 1 else f"{prefix}tap{index + 1}"
        what = "top segment" if index == CODES - 1 else f"step {index} to {index + 1}"
        plural = "finger" if fingers == 1 else "fingers in series"
        lines.append(f"* {what}: {target:.1f} ohm as {fingers} {plural}")
        nodes = [upper] + [f"{prefix}s{index}_{k}" for k in range(1, fingers)] + [f"{prefix}tap{index}"]
        lines += chain(f"xr{prefix}s{index}_", nodes, STEP_WIDTH, length)

    # Write the offset from the bottom to code 0
    target, fingers, length = offset
    lines.append(f"* dV0 offset: {target:.0f} ohm as {fingers} fingers in series, cut like the steps")
    nodes = [f"{prefix}tap0"] + [f"{prefix}off{k}" for k in range(1, fingers)] + [bottom]
    lines += chain(f"xr{prefix}o", nodes, STEP_WIDTH, length)
    return lines


def gate(name, left, right, pgate, ngate):
    return [mos(f"xp{name}", left, pgate, right, "vref", PFET_LVT, SWITCH_P),
            mos(f"xn{name}", left, ngate, right, "vss", NFET_LVT, SWITCH_N)]


def tree_lines(prefix, output):
    lines = []
    for level in range(5):
        for index in range(2 ** (4 - level)):
            names = [f"{prefix}tap{index}" if level == 0 else f"{prefix}t{level}_{index}" for index in
                     (2 * index, 2 * index + 1)]
            out = output if level == 4 else f"{prefix}t{level + 1}_{index}"
            lines += gate(f"{prefix}{level}_{2 * index}", names[0], out, f"sel{level}", f"sel{level}_b")
            lines += gate(f"{prefix}{level}_{2 * index + 1}", names[1], out, f"sel{level}_b", f"sel{level}")
    return lines


def ga_lines(segments, offset):
    return (["* resistor string",
             "* Every finger is cut near 8 um long, with fingers in series where a step needs it. "
             "The contact heads then take a like share of each step, and the ratios hold over corners."]
            + string_lines(segments, offset, "", "vref", "gbbuf")
            + ["* selection tree",
               f"* PMOS {SWITCH_P[0]:g}/{SWITCH_P[1]:g} as in the first cut, small beside the isolation",
               f"* NMOS {SWITCH_N[0]:g}/{SWITCH_N[1]:g} kept small because it conducts little at 1.1 to 1.5 V",
               "* The PMOS n-wells sit at vref rather than vdd. A tap diffusion then never forward-biases "
               "when vref comes up before vdd, and the pre-charge keeps every tap below a late vref."]
            + tree_lines("", "gasel"))


def twin_lines(segments, offset):
    return (["* twin string and tree",
             "* gb leaves through a copy of the string and tree with both ends on gbbuf. It carries no",
             "* current, and at every code it shows the line the source resistance that the ga tap",
             "* shows its own, so the signal coupled from the filter gates lands alike on both lines."]
            + string_lines(segments, offset, "b", "gbbuf", "gbbuf")
            + tree_lines("b", "gbsel"))


def isolation_lines():
    lines = ["* line isolation"]
    for line in ("ga", "gb"):
        fingers, length = series_fingers(ISOLATION_WIDTH, ISOLATION_TARGET_LENGTH, ISOLATION)
        lines.append(f"* {line}: {ISOLATION / 1e3:g} kohm as {fingers} fingers in series")
        nodes = [f"{line}sel"] + [f"{line}iso{k}" for k in range(1, fingers)] + [line]
        lines += chain(f"xri{line}", nodes, ISOLATION_WIDTH, length)
    return lines


def decap_lines():
    total = DECAP_COUNT * mim_value(DECAP_SIDE)
    lines = ["* decoupling",
             f"* {DECAP_COUNT} squares of {DECAP_SIDE:g} um per line, {total * 1e12:.1f} pF against "
             "about 24 pF of filter gates on each line. With 7 pF the lines followed the common part",
             "* of the signals coupled through the gates, and the whole filter rang near 170 MHz."]
    for line in ("ga", "gb"):
        for index in range(DECAP_COUNT):
            lines.append(mim(f"xc{line}{index}", line, "vss", DECAP_SIDE))
    lines += [f"* The a devices sit deeper in inversion than the b devices and carry 1.5 to 3 pF more "
              f"gate capacitance, so gb gets {mim_value(GB_TRIM_SIDE) * 1e12:.1f} pF more.",
              mim("xcgb_trim", "gb", "vss", GB_TRIM_SIDE)]
    return lines


def wire_lines():
    # the selected taps run the height of the string to the isolation resistors
    return ["* wire loads"] + [f"cw{line}sel {line}sel vss 20f" for line in ("ga", "gb")]


def main():
    # The netlist goes beside this script unless a path is given
    output = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent / "tune_gen.spice"

    # Plan the string
    print("planning the resistor string")
    segments, offset = plan_string()
    total, heights, ratios, tap_error = check_string(segments, offset)
    print(f"string {total / 1e3:.2f} kohm, taps from {heights[0]:.4f} to {heights[-1]:.4f} of vref - Vb")
    print(f"ga - gb step ratio from {min(ratios):.5f} to {max(ratios):.5f}")
    print(f"largest tap error from the plan = {tap_error * 100:.3f} %")
    divider = plan_divider()
    print(f"replica drain at {divider[3] * 1e2:.3f} % of vref - vcm")

    # Assemble the netlist
    print("writing the generated netlist")
    body = ["* Tuning voltage generator",
            "* Generated by cells/gen_tune_gen.py",
            ".subckt tune_gen vref vcm code4 code3 code2 code1 code0 ga gb ib vdd vss"]
    for part in (bias_lines(), replica_lines(divider), buffer_lines(), code_buffer_lines(),
                 ga_lines(segments, offset), twin_lines(segments, offset), isolation_lines(),
                 decap_lines(), wire_lines()):
        body += part
    body.append(".ends tune_gen")
    output.write_text("\n".join(body) + "\n")
    print(f"wrote {output} with {sum(1 for line in body if line.startswith('x'))} devices")


if __name__ == "__main__":
    main()
