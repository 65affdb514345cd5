"""Figures of the noise bench: the input-referred noise at f0 broken down by group.

The deck writes .noise's per-device contributions at f0 into noise_parts.raw. Each
device's total is the root sum of squares of its own sources, and the groups below
must take every device, and add up to ngspice's total, or the script fails.
"""

import math
import re

from . import MeasureError, cli, rawfile

CONVEYORS = ("in", "fb", "out")

# roles inside a conveyor, by the schematic's device names
DIVIDER = r"xc[yx]|xcr\d|xr[yx]\d+|xmp[mr]\d+|xmpr|xmrep|xmr[mr]"
X_STAGE = r"xmt|xm[1-4]c?|xmbn|xcibn|xmbpb|xmncn|xrcn|xccn|xcc|xmpxc?|xmnxc?|xmbpc|xm6c?|xrb\d|xccp|xmrb"
Z_PATH = r"xm(nc|ncc|pc|pcc|pd|pdc|pz|pzc|nd|ndc|nz|nzc)"
CASCODE_BIAS = r"xmbp|xmbpa|xmna|xrbn|xmbna|xmpa|xrbp"
# An extracted conveyor has Magic's device names, so it is one group of its own. The
# extraction's resistors on floating nets sit on the conveyor's own path.
EXTRACTED = r"x\d+"

GROUPS = [
    ("resistors", r"xdogif\.xcore\.(xr[1-4][a-z]?|xrl\w+)"),
    ("capacitors", r"xdogif\.xcore\.xc[12]\w"),
    ("vmid", r"xdogif\.xcore\.xmid\..+|rvref"),
    ("bias", r"xdogif\.xcore\.(xbias|xmir)\..+"),
    ("switches", r"xdogif\.xcore\.xsw\..+"),
    ("fixture", r"[^.]+"),
]
for conveyor in CONVEYORS:
    GROUPS += [
        (f"{conveyor}_divider", rf"xdogif\.xcore\.x{conveyor}\.({DIVIDER})"),
        (f"{conveyor}_x", rf"xdogif\.xcore\.x{conveyor}\.({X_STAGE})"),
        (f"{conveyor}_z", rf"xdogif\.xcore\.x{conveyor}\.({Z_PATH})"),
        (f"{conveyor}_cascodes", rf"xdogif\.xcore\.x{conveyor}\.({CASCODE_BIAS})"),
        (f"{conveyor}_cell", rf"xdogif\.xcore\.x{conveyor}(\.({EXTRACTED}))?"),
    ]

# the sum of the groups must match ngspice's total this closely
TOLERANCE = 0.01


def device_path(name):
    """The instance path of a device's noise vector: onoise_n.xa.xb.nmodel -> xa.xb."""
    path = name[len("onoise_"):]
    parts = path.split(".")
    if len(parts) > 2 and len(parts[0]) == 1:
        parts = parts[1:-1]
    return ".".join(parts)


def device_totals(vectors):
    """Each device's total output noise: the vectors that are no other vector's sources."""
    names = [name for name in vectors if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")]
    if not names:
        raise MeasureError("the noise file holds no device contributions")
    totals = {}
    for name in names:
        if any(other != name and name.startswith(other + "_") for other in names):
            continue
        totals[device_path(name)] = float(vectors[name][0])
    return totals


def breakdown(vectors):
    """Input-referred noise of each group at the one frequency, in A/rtHz."""
    for needed in ("inoise_spectrum", "onoise_spectrum"):
        if needed not in vectors:
            raise MeasureError(f"the noise file has no {needed}")
    total_out = float(vectors["onoise_spectrum"][0])
    total_in = float(vectors["inoise_spectrum"][0])
    if not total_out > 0 or not total_in > 0:
        raise MeasureError("the noise totals are not positive")
    gain = total_in / total_out

    powers = {group: 0.0 for group, _ in GROUPS}
    for path, value in device_totals(vectors).items():
        for group, pattern in GROUPS:
            if re.fullmatch(pattern, path):
                powers[group] += value ** 2
                break
        else:
            raise MeasureError(f"device {path} belongs to no noise group")

    summed = math.sqrt(sum(powers.values()))
    if abs(summed / total_out - 1) > TOLERANCE:
        raise MeasureError(f"the groups add up to {summed:.4g} V/rtHz against the total {total_out:.4g}")
    return {group: math.sqrt(power) * gain for group, power in powers.items()}


def measure(folder):
    groups = breakdown(rawfile.read(folder / "noise_parts.raw"))
    return {f"noise_{group}_pa": value * 1e12 for group, value in groups.items()}


if __name__ == "__main__":
    cli.main("measure.noise", lambda: measure(cli.run_folder()))
