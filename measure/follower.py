"""Figures of the follower bench: one conveyor's follower phase margin with the output conveyor's load."""

import numpy as np

from . import MeasureError, cli, margin, table

# The NMOS driver's AC-coupled gate adds a doublet near 1 MHz, so the loop's sign is judged here.
SIGN_FLOOR = 10e6


def measure(folder):
    voltages = table.read(folder / "follower_voltage.dat")
    currents = table.read(folder / "follower_current.dat")
    frequency = table.scale(voltages, "frequency")
    if not np.array_equal(frequency, table.scale(currents, "frequency")):
        raise MeasureError("the two probe runs have different frequencies")

    # the conveyor drives x and senses xs
    ratio = margin.tian_return_ratio(voltages["v(x)"], voltages["v(xs)"], currents["i(vprobe)"])
    degrees, crossing = margin.phase_margin(frequency, ratio, SIGN_FLOOR)
    return {"pm_deg": degrees, "f_unity_mhz": crossing / 1e6}


if __name__ == "__main__":
    cli.main("measure.follower", lambda: measure(cli.run_folder()))
