"""Every feedback loop of the filter, broken in place for its loop gain.

An OTRA or the output buffer is broken at its whole output with Middlebrook's
double injection. A loop inside a leaf block is broken at a gate, where a
voltage injection alone is exact: the gate draws no current. Each such
block gets a renamed copy in the run folder, one for every instance, so
that a probe acts on one instance only.
"""

import re
from dataclasses import dataclass

import numpy as np

from . import measure, spice


@dataclass
class OutputLoop:
    cell: str          # higher cell holding the instance
    instance: str
    port: str          # the instance's output pin name in that cell
    path: str          # hierarchical prefix of the cell's nodes
    load: str          # the output net, as the probes see it

    @property
    def net(self):
        """The output net's name in the core."""
        return self.load.split(".")[-1]

    def probes(self, name):
        return (f"vinj_{name} {self.port} {self.port}_drv dc 0 ac {{av_{name}}}\n"
                f"iinj_{name} 0 {self.port}_drv dc 0 ac {{ai_{name}}}\n")


@dataclass
class GateLoop:
    block: str         # leaf cell
    owner: str         # higher cell that places the instance
    instance: str      # instance of the leaf cell in the owner
    path: str          # hierarchical name of that instance
    device: str        # device inside the leaf cell whose gate closes the loop
    gate: str          # the net on that gate


OUTPUT_LOOPS = {
    "c1_y": OutputLoop("wave_c1", "xotra_y", "y", "xdut.xcore.xc1", "xdut.xcore.y1"),
    "c1_b2": OutputLoop("wave_c1", "xotra_b2", "b2", "xdut.xcore.xc1", "xdut.xcore.b21"),
    "l2_x": OutputLoop("wave_l2", "xotra_x", "x", "xdut.xcore.xl2", "xdut.xcore.x2"),
    "l2_b1": OutputLoop("wave_l2", "xotra_b1", "b1", "xdut.xcore.xl2", "xdut.xcore.b12"),
    "l2_b2": OutputLoop("wave_l2", "xotra_b2", "b2", "xdut.xcore.xl2", "xdut.xcore.b22"),
    "c3_y": OutputLoop("wave_c3", "xotra_y", "y", "xdut.xcore.xc3", "xdut.y3"),
    "c3_b1": OutputLoop("wave_c3", "xotra_b1", "b1", "xdut.xcore.xc3", "xdut.xcore.b13"),
}
OTRA_LOOPS = list(OUTPUT_LOOPS)

GATE_LOOPS = {
    "gb_buffer": GateLoop("tune_gen", "shelf_ladder", "xtune", "xdut.xtune", "xbuf_fb", "gbbuf"),
    # broken at the small gate that ctl drives, not at the error amplifier's large
    # input gate, whose capacitance would carry the injection back to rmid
    "replica": GateLoop("tune_gen", "shelf_ladder", "xtune", "xdut.xtune", "xrep_set", "ctl"),
}


def subcircuit(text, name):
    """The lines of one subcircuit of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError(f"the netlist holds no subcircuit {name}")
    return match.group(0).splitlines()


def terminals(tokens):
    """Indices of the node tokens of one element line."""
    kind = tokens[0][0].lower()
    if kind in "cr":
        return [1, 2]
    if kind == "x":
        model = next((i for i, token in enumerate(tokens) if i > 0 and "=" not in token
                      and token.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise spice.SimulationError(f"cannot read the element {tokens[0]} of the extracted core")
        return list(range(1, model))
    raise spice.SimulationError(f"unexpected element {tokens[0]} in the extracted core")


def probed_core(text):
    """The extracted core, renamed, with each OTRA's output split from its load."""
    lines = subcircuit(text, "wave_core")
    lines[0] = re.sub(r"\.subckt\s+wave_core\b", ".subckt wave_core_probed", lines[0], flags=re.I)
    probes = []
    for name, loop in OUTPUT_LOOPS.items():
        net = loop.net
        inside = loop.path.split(".")[-1] + "_" + loop.instance + "_"
        drivers = 0
        for index, line in enumerate(lines[1:-1], start=1):
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            nodes = terminals(tokens)
            if net not in (tokens[i] for i in nodes):
                continue
            if not any(tokens[i].startswith(inside) for i in nodes):
                continue
            for i in nodes:
                if tokens[i] == net:
                    tokens[i] = f"{net}_drv"
            lines[index] = " ".join(tokens)
            drivers += 1
        if drivers == 0:
            raise spice.SimulationError(f"cannot find the output devices of {name} in the extracted core")
        probes += [f"vinj_{name} {net} {net}_drv dc 0 ac {{av_{name}}}",
                   f"iinj_{name} 0 {net}_drv dc 0 ac {{ai_{name}}}"]
    return "\n".join(lines[:-1] + probes + lines[-1:]) + "\n"


def extracted(run):
    """True when signoff hands the drawn core's extracted netlist."""
    return "wave_core" not in run.higher


def write_cells(run):
    """Copies of the higher cells and of the looped leaf cells, with every probe; return the include."""
    folder = run.folder
    texts = {cell: (spice.CELLS / f"{cell}.spice").read_text() for cell in run.higher}

    # output breaks, in the extracted core or in the sections' schematics
    if extracted(run):
        pattern = re.compile(r"^(xcore\s.*\s)wave_core(\s*)$", re.M)
        text, count = pattern.subn(r"\g<1>wave_core_probed\g<2>", texts["shelf_ladder"])
        if count != 1:
            raise spice.SimulationError("cannot find the core in shelf_ladder")
        texts["shelf_ladder"] = text
        texts["wave_core_probed"] = probed_core(run.netlist.read_text())
    else:
        for name, loop in OUTPUT_LOOPS.items():
            pattern = re.compile(rf"^({loop.instance}\s+\S+\s+\S+\s+){loop.port}(\s)", re.M)
            text, count = pattern.subn(rf"\g<1>{loop.port}_drv\g<2>", texts[loop.cell])
            if count != 1:
                raise spice.SimulationError(f"cannot find the output of {loop.instance} in {loop.cell}")
            texts[loop.cell] = text.replace(f".ends {loop.cell}", loop.probes(name) + f".ends {loop.cell}")

    # buffer break
    pattern = re.compile(r"^(xbuffer\s+\S+\s+)vout(\s+vout\s)", re.M)
    text, count = pattern.subn(r"\g<1>buffer_fb\g<2>", texts["shelf_ladder"])
    if count != 1:
        raise spice.SimulationError("cannot find the buffer's feedback in shelf_ladder")
    texts["shelf_ladder"] = text.replace(
        ".ends shelf_ladder",
        "vinj_buffer buffer_fb vout dc 0 ac {av_buffer}\niinj_buffer 0 vout dc 0 ac {ai_buffer}\n.ends shelf_ladder")

    # gate breaks in a renamed copy of each looped instance's leaf cell
    instances = {}
    for name, loop in GATE_LOOPS.items():
        instances.setdefault((loop.block, loop.owner, loop.instance), []).append((name, loop))
    copies = []
    for (block, owner, instance), gates in instances.items():
        leaf = (spice.CELLS / f"{block}.spice").read_text()
        renamed = f"{block}_{instance}_probed"
        leaf = re.sub(rf"^\.subckt\s+{block}\b", f".subckt {renamed}", leaf, flags=re.M)
        leaf = re.sub(rf"^\.ends\s+{block}\b", f".ends {renamed}", leaf, flags=re.M)
        for name, loop in gates:
            pattern = re.compile(rf"^({loop.device}\s+\S+\s+){loop.gate}(\s)", re.M)
            leaf, count = pattern.subn(rf"\g<1>{loop.gate}_fb\g<2>", leaf)
            if count != 1:
                raise spice.SimulationError(f"cannot find the gate of {loop.device} in {block}")
            leaf = leaf.replace(f".ends {renamed}", f"vinj_{name} {loop.gate}_fb {loop.gate} dc 0 ac {{av_{name}}}\n"
                                f".ends {renamed}")
        copies.append(leaf)
        pattern = re.compile(rf"^({instance}\s.*\s){block}(\s*)$", re.M)
        text, count = pattern.subn(rf"\g<1>{renamed}\g<2>", texts[owner])
        if count != 1:
            raise spice.SimulationError(f"cannot find {instance} in {owner}")
        texts[owner] = text

    lines = [(folder / "design.spice").read_text().splitlines()[0]]
    for index, text in enumerate(copies):
        path = folder / f"looped_{index}.spice"
        path.write_text(text)
        lines.append(f".include {path}")
    for cell, text in texts.items():
        path = folder / f"probed_{cell}.spice"
        path.write_text(text)
        lines.append(f".include {path}")
    include = folder / "cells_probed.spice"
    include.write_text("\n".join(lines) + "\n")
    return include


def names():
    return list(OUTPUT_LOOPS) + ["buffer"] + list(GATE_LOOPS)


def _vectors(name, flat=False):
    if name == "buffer":
        return ["v(vout)", "v(xdut.buffer_fb)", "i(v.xdut.vinj_buffer)"]
    if name in OUTPUT_LOOPS:
        loop = OUTPUT_LOOPS[name]
        if flat:
            return [f"v(xdut.xcore.{loop.net}_drv)", f"v({loop.load})", f"i(v.xdut.xcore.vinj_{name})"]
        return [f"v({loop.path}.{loop.port}_drv)", f"v({loop.load})", f"i(v.{loop.path}.vinj_{name})"]
    loop = GATE_LOOPS[name]
    return [f"v({loop.path}.{loop.gate})", f"v({loop.path}.{loop.gate}_fb)"]


def deck(include, flat=False):
    """The stability deck: the ac bench with the probed cells, each loop's injections in turn."""
    text = (spice.BENCHES / "ac.sp").read_text()
    text = text.replace(".include design.spice", f".include {include}")
    params = " ".join(f"av_{name}=0 ai_{name}=0" for name in names())
    text = text.replace(".include params.spice", f".param {params}\n.include params.spice")
    text = text.replace("vsignal sig 0 dc {vcm} ac 1", "vsignal sig 0 dc {vcm}")
    control = [".control", "set num_threads=1"]
    for name in names():
        vectors = " ".join(_vectors(name, flat))
        kinds = ("av",) if name in GATE_LOOPS else ("av", "ai")
        # A gate loop is swept to 1 GHz only: above it the gate's capacitance
        # carries the injection past the gate, and the voltage-only break
        # no longer holds.
        stop = "1e9" if name in GATE_LOOPS else "3e9"
        for kind in kinds:
            control += [f"alterparam {kind}_{name}=1", "reset", f"save {vectors}", f"ac dec 20 1e4 {stop}",
                        f"write stab_{kind}_{name}.raw {vectors}", f"alterparam {kind}_{name}=0"]
    control.append(".endc")
    return re.sub(r"\.control.*\.endc", "\n".join(control), text, flags=re.S)


def loop_gain(run, name):
    """The loop gain of one loop from the raw files of the stability deck."""
    voltage = run.raw(f"stab_av_{name}.raw", "ac")
    frequency = np.real(voltage["frequency"])
    vectors = _vectors(name, extracted(run))
    if name in GATE_LOOPS:
        # the gate returns v(gate) for the injected v(gate_fb) - v(gate)
        return frequency, -voltage[vectors[0]] / voltage[vectors[1]]
    current = run.raw(f"stab_ai_{name}.raw", "ac")
    driver, load, probe = vectors
    if name == "buffer":
        driver, load = "v(vout)", "v(xdut.buffer_fb)"
    voltage_loop = -voltage[driver] / voltage[load]
    current_loop = measure.current_loop_gain(current[probe])
    return frequency, measure.loop_gain(voltage_loop, current_loop)


def margins(run, code):
    """Every unity crossing of every loop at one code: {name: [(margin, frequency), ...]}."""
    include = write_cells(run)
    path = run.folder / f"stability_code{code}.sp"
    path.write_text(deck(include, extracted(run)))
    run.run(path, spice.code_params(code), name=f"stability_code{code}")
    return {name: measure.phase_margins(*loop_gain(run, name)) for name in names()}
