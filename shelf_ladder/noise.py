"""Per-device breakdown of an ngspice .noise run.

ngspice keeps every source's integrated output noise when the noise
analysis is given one point per summary; 'print all' of the noise2 plot
then lists onoise_total.<device> in V rms. This module reads that listing
and sums the squares by block.
"""

import argparse
import collections
import math
import re
import sys

from .measure import MeasurementError

LINE = re.compile(r"^onoise_total(\S*)\s*=\s*(\S+)\s*$", re.M)
# parts of one device that ngspice lists beside its own total
PART = re.compile(r"(\.(1overf|id|igb|igd|igs|ig|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$")
OTRA = re.compile(r"\.x(c1|l2|c3)\.xotra_(\w+?)\.(x\w+)")
SECTION = re.compile(r"\.x(c1|l2|c3)\.(xpair\w+)")


def parse_listing(text):
    """Total, device contributions (V rms) and unreadable parts from the text of 'print all'.

    ngspice can return nan for one part of a device (seen for the body
    resistance rbdb of one tune_gen device). Such a device's contribution is
    the root sum of squares of its readable parts, and the nan part is
    listed as unreadable; a device with no readable part fails.
    """
    total = None
    entries = {}
    for match in LINE.finditer(text):
        name, value = match.group(1), match.group(2)
        try:
            value = float(value)
        except ValueError as error:
            raise MeasurementError(f"unreadable noise figure {value!r} for {name or 'the total'}") from error
        if name == "":
            total = value
            continue
        entries[name.lstrip("._")] = value
    if total is None:
        raise MeasurementError("the listing holds no onoise_total")
    devices = {name: value for name, value in entries.items() if not PART.search(name)}
    if not devices:
        raise MeasurementError("the listing holds no device contributions")
    unreadable = []
    for name, value in devices.items():
        if math.isfinite(value):
            continue
        parts = {part: entries[part] for part in entries if part.startswith(name + ".") and PART.search(part)}
        readable = [part for part in parts.values() if math.isfinite(part)]
        if not readable:
            raise MeasurementError(f"the noise of {name} is {value} and it has no readable part")
        unreadable += [part for part, figure in parts.items() if not math.isfinite(figure)]
        devices[name] = sum(part ** 2 for part in readable) ** 0.5
    parts = sum(value ** 2 for value in devices.values()) ** 0.5
    if not math.isfinite(total):
        if not unreadable:
            raise MeasurementError(f"the total is {total} and no device part is unreadable")
        total = parts
    if abs(parts - total) > 0.01 * total:
        raise MeasurementError(f"the device contributions add to {parts:.4g} V, not the total {total:.4g} V")
    return total, devices, unreadable


def parse(text):
    """Total and device contributions (V rms) from the text of 'print all'."""
    total, devices, _ = parse_listing(text)
    return total, devices


def block_of(name):
    """The block a noise source belongs to: an OTRA by place, the pairs, or a top-level block."""
    match = OTRA.search(name)
    if match:
        return f"otra {match.group(1)} {match.group(2)}"
    match = SECTION.search(name)
    if match:
        return "dummy pairs" if "dummy" in match.group(2) else "pairs"
    for block in ("xbias", "xtune", "xbuffer"):
        if f".{block}." in name:
            return block[1:]
    # The extracted core's devices are renumbered, so they count as one block
    if ".xcore." in name:
        return "wave_core"
    return "bench"


def device_of(name):
    """The device name inside an OTRA, without the p and n suffix, for shares by kind."""
    match = OTRA.search(name)
    if not match:
        return None
    device = match.group(3)
    return re.sub(r"_[pn]$", "", device)


# The OTRA's devices by role, for the budget lines of the input stage: the
# sensing devices hold each input at vcm, the returns carry their current
# back, the clamps are the class-AB shunt devices, the copies form the
# current difference.
ROLES = {
    "sensing": ("xcg", "xreplica", "xreplica_src"),
    "return": ("xret",),
    "class-AB": ("xclamp_np", "xclamp_nn", "xclamp_pp", "xclamp_pn", "xcm"),
    "copies": ("xmir", "xmir_out", "xmir_cas", "xmir_out_cas", "xcas"),
    "output stage": ("xpush", "xpull", "xpush_copy", "xcopy_diode", "xcopy_mirror",
                     "xpull_src", "xpull_diode", "xhelp"),
    "bias": ("xref", "xref_copy", "xpref", "xcasb", "xcasb_src", "xpcb", "xpcb_sink", "xvcm_sink"),
    "compensation": ("xmiller_zero",),
}
ONE_OTRA = re.compile(r"\.xotra\.(x\w+?)\.")


def role_of(name):
    """The role of a device of the one-OTRA bench, or 'unassigned'."""
    match = ONE_OTRA.search(name)
    if not match:
        return "bench"
    device = re.sub(r"_[pn]$", "", match.group(1))
    for role, devices in ROLES.items():
        if device in devices or any(device.startswith(prefix + "_") for prefix in devices if prefix in ("xcm", "xhelp")):
            return role
    return "unassigned"


def grouped(devices, key):
    sums = collections.defaultdict(float)
    for name, value in devices.items():
        group = key(name)
        if group is not None:
            sums[group] += value ** 2
    return {group: value ** 0.5 for group, value in sorted(sums.items(), key=lambda item: -item[1])}


def table(text):
    """Lines of the breakdown by block, then by OTRA device kind, in uV rms."""
    total, devices, unreadable = parse_listing(text)
    lines = [f"total {1e6 * total:.1f} uVrms"]
    for part in unreadable:
        lines.append(f"  unreadable: {part} is nan in the listing and is left out of its device")
    otras = {}
    for group, value in grouped(devices, block_of).items():
        if group.startswith("otra "):
            otras[group] = value
        else:
            lines.append(f"  {group:24s} {1e6 * value:7.1f}")
    otra_total = sum(value ** 2 for value in otras.values()) ** 0.5
    lines.append(f"  {'seven OTRAs':24s} {1e6 * otra_total:7.1f}")
    for group, value in otras.items():
        lines.append(f"    {group:22s} {1e6 * value:7.1f}")
    lines.append("  OTRA devices, all seven")
    for group, value in grouped(devices, device_of).items():
        lines.append(f"    {group:22s} {1e6 * value:7.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise breakdown of a 'print all' listing of the noise2 plot")
    parser.add_argument("listing")
    args = parser.parse_args(argv)
    try:
        with open(args.listing) as handle:
            lines = table(handle.read())
    except (OSError, MeasurementError) as error:
        print(f"noise breakdown failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
