#!/usr/bin/env python3
"""Run each block's shortest bench once at every crossing corner and write crossings/results.md."""

import concurrent.futures
import datetime
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
TABLE = ROOT / "crossings" / "results.md"

CORNERS = ["ss_cold_hv", "ff_hot_lv", "ff_wcs_cold", "ff_wcs_hot", "ss_bcs_cold", "ss_bcs_hot"]

# the shortest bench of each block, and the filter's ac for its operating point
BENCHES = [
    ("biasgen", "biasgen_start"),
    ("biasmir", "biasmir_match"),
    ("midbuf", "midbuf_zout"),
    ("swbank", "swbank_switch"),
    ("iccii", "iccii_z"),
    ("filter", "ac"),
]

# mixer source impedances other than the standard 200 kOhm and 0.2 pF, at slow and cold with a high supply
MIXERS = [("ss_cold_hv", "mixer_r=100k,mixer_c=0.5p"), ("ss_cold_hv", "mixer_r=1meg,mixer_c=0.1p")]


def operating_point(folder):
    """How ngspice reached its first operating point, from the run's log."""
    logs = list(folder.glob("spec/*/*/run.log"))
    if not logs:
        return "no log"
    text = logs[0].read_text(errors="replace")
    if "Transient op started" in text:
        return "transient fallback"
    if "source stepping" in text.lower():
        return "source stepping"
    if "gmin stepping" in text.lower():
        return "gmin stepping"
    return "direct"


def run(bench, corner, at=None):
    folder = OUT / f"{bench}_{corner}" if at is None else OUT / f"{bench}_{corner}_{at.replace('=', '').replace(',', '_')}"
    # one --at for each parameter
    extra = [] if at is None else [word for part in at.split(",") for word in ("--at", part)]
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder), *extra],
                          cwd=ROOT, capture_output=True, text=True)
    lines = done.stdout.splitlines()
    first = lines[0] if lines else done.stderr.strip()
    ran = re.match(rf"{re.escape(bench)} {corner}[^:]*: [A-Za-z0-9_]+=", first) is not None
    missed = [line for line in lines if line.startswith("row ") and ", met" not in line]
    return ran, missed, first, operating_point(folder)


def main():
    rows = []
    failures = 0
    cases = [(corner, block, bench, None) for corner in CORNERS for block, bench in BENCHES]
    cases += [(corner, "filter", "ac", at) for corner, at in MIXERS]
    # one ngspice thread a run; JOBS runs at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "4"))) as pool:
        results = list(pool.map(lambda case: run(case[2], case[0], case[3]), cases))
    for (corner, block, bench, at), (ran, missed, first, op) in zip(cases, results):
        if not ran:
            verdict = "did not run: " + first.split(": ", 1)[-1][:120]
        elif missed:
            verdict = "; ".join(line[4:] for line in missed)
        else:
            verdict = "every row met"
        failures += (not ran) or bool(missed)
        label = f"`{bench}`" if at is None else f"`{bench}` with {at}"
        rows.append(f"| {corner} | {block} | {label} | {op} | {verdict} |")
        print(rows[-1], flush=True)

    stamp = datetime.date.today().isoformat()
    TABLE.write_text("\n".join([
        "# Crossings",
        "",
        f"Written by `make crossings` ({stamp}): `signoff sim {CONFIG} BENCH --corner CORNER --samples 0`",
        "for each block's shortest bench at each corner below, with the sign-off configuration's cells,",
        "layouts and rows. Figures are from the schematic, or the extracted netlist where a cell is drawn.",
        "The operating point column says how ngspice reached the bench's first DC point.",
        "",
        "| Corner | Block | Bench | Operating point | Rows |",
        "|---|---|---|---|---|",
        *rows,
        "",
    ]))
    print(f"{failures} runs missed a row or did not run; see {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
