#!/usr/bin/env python3
"""gm/ID tables for sg13_lv_nmos and sg13_lv_pmos, swept with ngspice from the kit's models."""

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing"

CORNERS = [("tt", 27), ("ss", -40), ("ss", 85), ("ff", -40), ("ff", 85)]
LENGTHS = [0.13, 0.25, 0.5, 1.0]
DRAIN_VOLTAGES = [0.3, 0.6]
WIDTH = 2.0
GM_ID_GRID = np.arange(4.0, 28.5, 1.0)
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vth"]
COLUMNS = ["gm_id", "id_w_ua_um", "gm_gds", "ft_ghz", "vgs", "vdsat", "vth"]


def deck(process, temp):
    """One DC sweep of the gate, every device type, length and drain voltage at once."""
    lines = [f"gm/ID sweep {process} {temp}C",
             f".lib cornerMOSlv.lib mos_{process}",
             f".temp {temp}",
             "vgn gn 0 0",
             "egp gp 0 gn 0 -1"]
    saves = []
    for kind in ("nmos", "pmos"):
        sign = 1 if kind == "nmos" else -1
        gate = "gn" if kind == "nmos" else "gp"
        for length in LENGTHS:
            for vds in DRAIN_VOLTAGES:
                name = f"{kind[0]}{int(length * 1000)}v{int(vds * 10)}"
                area = WIDTH * 0.34
                perimeter = 2 * (WIDTH + 0.34)
                lines.append(f"vd{name} d{name} 0 {sign * vds}")
                lines.append(f"xm{name} d{name} {gate} 0 0 sg13_lv_{kind} w={WIDTH}u l={length}u "
                             f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.2f}u pd={perimeter:.2f}u")
                saves += [f"@n.xm{name}.nsg13_lv_{kind}[{q}]" for q in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), "dc vgn 0 1.2 0.005",
              "wrdata sweep.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tables(data, kind, length, vds):
    """Resample one device's sweep onto a gm/ID grid, strong inversion end first."""
    name = f"{kind[0]}{int(length * 1000)}v{int(vds * 10)}"
    column = lambda q: data[f"@n.xm{name}.nsg13_lv_{kind}[{q}]"]
    ids = np.abs(column("ids"))
    gm = np.abs(column("gm"))
    gds = np.abs(column("gds"))
    cgate = np.abs(column("cgg")) + np.abs(column("cgsol")) + np.abs(column("cgdol"))
    vgs = np.abs(data["v-sweep"])
    valid = ids > 1e-12
    gm_id = gm[valid] / ids[valid]

    # gm/ID falls monotonically with Vgs once past weak inversion
    peak = int(np.argmax(gm_id))
    order = slice(peak, None)
    x = gm_id[order][::-1]
    table = {
        "id_w_ua_um": ids[valid][order][::-1] / WIDTH * 1e6,
        "gm_gds": (gm[valid] / gds[valid])[order][::-1],
        "ft_ghz": (gm[valid] / (2 * np.pi * cgate[valid]))[order][::-1] / 1e9,
        "vgs": vgs[valid][order][::-1],
        "vdsat": np.abs(column("vdss"))[valid][order][::-1],
        "vth": np.abs(column("vth"))[valid][order][::-1],
    }
    grid = GM_ID_GRID[(GM_ID_GRID >= x[0]) & (GM_ID_GRID <= x[-1])]
    rows = [grid] + [np.interp(grid, x, table[c]) for c in COLUMNS[1:]]
    return np.column_stack(rows)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    init = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    env = dict(os.environ, PDK="ihp-sg13g2")
    for process, temp in CORNERS:
        work = OUT / f"run_{process}_{temp}"
        work.mkdir(exist_ok=True)
        (work / ".spiceinit").write_text(init.read_text())
        (work / "sweep.sp").write_text(deck(process, temp))
        (work / "sweep.dat").unlink(missing_ok=True)
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=env,
                             capture_output=True, text=True)
        if run.returncode != 0 or not (work / "sweep.dat").exists():
            sys.exit(f"ngspice failed at {process} {temp} C:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        raw = np.genfromtxt(work / "sweep.dat", names=True, deletechars="")
        data = {name: raw[name] for name in raw.dtype.names}
        for kind in ("nmos", "pmos"):
            for length in LENGTHS:
                for vds in DRAIN_VOLTAGES:
                    rows = tables(data, kind, length, vds)
                    path = OUT / f"{kind}_{process}_{temp}C_l{length:g}_vds{vds:g}.csv"
                    np.savetxt(path, rows, delimiter=",", header=",".join(COLUMNS),
                               comments="", fmt="%.5g")
    print(f"tables written to {OUT}")


if __name__ == "__main__":
    main()
