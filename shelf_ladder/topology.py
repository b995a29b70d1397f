"""Where the OTRAs, pairs and capacitors of the wave core sit, read from its netlists.

Nets carry the names that the drawn core's extraction gives them: a core
net keeps its name (b12), and a section's own net is the section instance
and the net joined by '_' (xc1_py). An OTRA is named by its section and its
role (c1_y), and its inner nets by the path to it (xc1_xotra_y_gain).
"""

import re
from dataclasses import dataclass

from . import loops, measure, model, spice

MIM = "sky130_fd_pr__cap_mim_m3_1"
SECTIONS = {"xc1": "wave_c1", "xl2": "wave_l2", "xc3": "wave_c3"}


class TopologyError(measure.MeasurementError):
    """A netlist does not hold the core that the model expects."""


def lines_of(text, name):
    """The ports of one subcircuit, and its element lines as tokens, comments dropped."""
    lines = loops.subcircuit(text, name)
    ports = [token for token in lines[0].split()[2:] if "=" not in token]
    body = [line.split() for line in lines[1:-1]]
    return ports, [tokens for tokens in body if tokens and not tokens[0].startswith("*")]


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


@dataclass
class Core:
    otras: dict            # name: OtraSite
    otra_parameters: dict  # name: {miller_side, rz_l} as written on the instance
    otra_paths: dict       # name: prefix of its inner nets in the extraction
    pairs: list            # PairSite
    mim: dict              # (net, net): [(w, l), ...]
    wiring: dict           # (net, net): F, from an extraction

    @property
    def signal_nets(self):
        nets = {"vin"}
        for site in self.otras.values():
            nets |= {site.plus, site.minus, site.out}
        return nets


def schematic_core(cells=spice.CELLS):
    """The core's OTRAs, pairs and designed capacitors, from its hand-written cells."""
    _, core_lines = lines_of((cells / "wave_core.spice").read_text(), "wave_core")
    otras, otra_parameters, otra_paths, pairs, mim = {}, {}, {}, [], {}
    for tokens in core_lines:
        instance, cell = tokens[0].lower(), tokens[-1]
        if cell not in SECTIONS.values():
            raise TopologyError(f"unexpected instance {instance} of {cell} in wave_core")
        ports, body = lines_of((cells / f"{cell}.spice").read_text(), cell)
        connected = dict(zip(ports, tokens[1:1 + len(ports)]))
        short = instance[1:]

        def net(local):
            return connected.get(local, f"{instance}_{local}")

        for element in body:
            name = element[0].lower()
            values = parameters(element)
            nodes = [token for token in element[1:] if "=" not in token]
            if nodes[-1] == "otra":
                role = name.replace("xotra_", "")
                site = model.OtraSite(f"{short}_{role}", net(nodes[0]), net(nodes[1]), net(nodes[2]))
                otras[site.name] = site
                otra_parameters[site.name] = values
                otra_paths[site.name] = f"{instance}_{name}_"
            elif nodes[-1] == "mosc_pair":
                pairs.append(model.PairSite(f"{short}_{name.replace('xpair_', '')}",
                                            net(nodes[0]), net(nodes[1]), net(nodes[2])))
            elif nodes[-1] == MIM:
                key = tuple(sorted((net(nodes[0]), net(nodes[1]))))
                mim.setdefault(key, []).append((float(values["w"]), float(values["l"])))
            else:
                raise TopologyError(f"unexpected element {element[0]} in {cell}")
    return Core(otras, otra_parameters, otra_paths, pairs, mim, {})


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise TopologyError(f"cannot read the number {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def extracted_core(netlist_text, cells=spice.CELLS):
    """The schematic's topology with the drawn core's capacitors: MIM units and wiring."""
    core = schematic_core(cells)
    _, body = lines_of(netlist_text, "wave_core")
    mim, wiring = {}, {}
    for element in body:
        kind = element[0][0].lower()
        nodes = [token for token in element[1:] if "=" not in token]
        if kind == "c":
            key = tuple(sorted(nodes[:2]))
            wiring[key] = wiring.get(key, 0.0) + number(nodes[2])
        elif kind == "x" and nodes[-1] == MIM:
            values = parameters(element)
            key = tuple(sorted(nodes[:2]))
            mim.setdefault(key, []).append((float(values["w"]), float(values["l"])))
    missing = sorted(core.signal_nets - {net for key in list(mim) + list(wiring) for net in key})
    if missing:
        raise TopologyError(f"the extracted core has no capacitance on {', '.join(missing)}")
    core.mim, core.wiring = mim, wiring
    return core


def owner(core, net):
    """The OTRA whose inner net this is, or None."""
    for name, prefix in core.otra_paths.items():
        if net.startswith(prefix):
            return name
    return None


def network_capacitors(core, unit_capacitance):
    """Capacitors of the model's network: between signal nets, or from a signal net to vcm or AC ground.

    unit_capacitance(w, l) gives a MIM capacitor's value at the corner. A
    capacitor that touches an OTRA's inner net belongs to that OTRA's block
    (inner_capacitors), except that a signal net of another OTRA keeps its
    end here, to AC ground; those between quiet nets are left out.
    """
    signal = core.signal_nets
    result = {}

    def add(first, second, value):
        key = (first, second) if second in ("0", "vcm") else tuple(sorted((first, second)))
        result[key] = result.get(key, 0.0) + value

    def quiet(net):
        # the common mode is a node of the network; every other quiet net is AC ground
        return "vcm" if net == "vcm" else "0"

    items = [(key, unit_capacitance(w, l)) for key, units in core.mim.items() for w, l in units]
    items += list(core.wiring.items())
    for (first, second), value in items:
        inner = owner(core, first) or owner(core, second)
        if inner:
            # the OTRA's copy holds this one; a signal net of another OTRA keeps its end here
            site = core.otras[inner]
            for net in (first, second):
                if net in signal and net not in (site.plus, site.minus, site.out):
                    add(net, "0", value)
            continue
        if first in signal and second in signal:
            add(first, second, value)
        elif first in signal:
            add(first, quiet(second), value)
        elif second in signal:
            add(second, quiet(first), value)
    return result


def inner_capacitors(core, name):
    """Capacitors on one OTRA's inner nets, as lines for a copy of its cell.

    Each goes from the inner net to the OTRA's own port where the other end is
    one, else to vss; inner MIM devices are the OTRA's own and are not repeated.
    """
    site = core.otras[name]
    prefix = core.otra_paths[name]
    ports = {site.plus: "inp", site.minus: "inn", site.out: "out", "vcm": "vcm", "vdd": "vdd"}
    lines = []
    for (first, second), value in core.wiring.items():
        for here, there in ((first, second), (second, first)):
            if not here.startswith(prefix):
                continue
            if there.startswith(prefix):
                # both ends inside: the copy joins its own two nets
                if here < there:
                    lines.append((here[len(prefix):], there[len(prefix):], value))
                continue
            lines.append((here[len(prefix):], ports.get(there, "vss"), value))
    return [f"cwire{index} {first} {second} {value:.6g}" for index, (first, second, value) in enumerate(lines)]
