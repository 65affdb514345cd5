"""Figures of the follower bench: one conveyor's follower phase margin with the output conveyor's load."""

import numpy as np

from . import MeasureError, cli, margin, table


def measure(folder):
    voltages = table.read(folder / "follower_voltage.dat")
    currents = table.read(folder / "follower_current.dat")
    frequency = table.scale(voltages, "frequency")
    if not np.array_equal(frequency, table.scale(currents, "frequency")):
        raise MeasureError("the two probe runs have different frequencies")

    # the conveyor drives x and senses xs
    ratio = margin.tian_return_ratio(voltages["v(x)"], voltages["v(xs)"], currents["i(vprobe)"])
    degrees, crossing = margin.phase_margin(frequency, ratio, frequency[0])
    return {"pm_deg": degrees, "f_unity_mhz": crossing / 1e6}


if __name__ == "__main__":
    cli.main("measure.follower", lambda: measure(cli.run_folder()))
