"""Figures of the hd3 bench: HD3 of the output at f0, and what is left of it after the tone stops."""

import math

import numpy as np

from . import MeasureError, cli, harmonics, passband, table

# A linear filter at the row limits (f0 5.6 MHz, Q 6.25) has decayed by 70 dB
# 3 us after the tone, so anything left then is the filter's own.
RINGDOWN_DELAY = 3e-6
RINGDOWN_LEAST = 0.5e-6


def ringdown_dbc(time, output, closed, fundamental):
    """Half the peak-to-peak output late after the tone, against the tone's amplitude at the output."""
    late = time >= closed + RINGDOWN_DELAY
    if not late.any() or time[-1] - time[late][0] < RINGDOWN_LEAST:
        raise MeasureError(f"the record ends less than {(RINGDOWN_DELAY + RINGDOWN_LEAST) * 1e6:g} us after the tone")
    residue = (output[late].max() - output[late].min()) / 2
    if residue == 0:
        raise MeasureError("the output is exactly flat after the tone")
    return 20 * math.log10(residue / fundamental)


def measure(folder):
    data = table.read(folder / "hd3.dat")
    time = table.scale(data, "time")
    output, gate = data["i(vload)"], data["v(gate)"]
    frequency = table.constant(data, "tone_hz")

    start, periods = passband.settled_window(time, gate, frequency)
    fundamental = abs(harmonics.phasors(time, output, frequency, start, periods, (1,))[1])
    _, closed = passband.gate_window(time, gate)
    return {
        "hd3_dbc": harmonics.hd3_dbc(time, output, frequency, start, periods),
        "ringdown_dbc": ringdown_dbc(time, np.asarray(output), closed, fundamental),
    }


if __name__ == "__main__":
    cli.main("measure.hd3", lambda: measure(cli.run_folder()))
