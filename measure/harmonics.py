"""Harmonics of a waveform over whole periods of a known frequency."""

import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError, cli, table

SAMPLES_PER_PERIOD = 64


def whole_periods(frequency, start, end):
    """The window of the most whole periods that end at end and begin no earlier than start."""
    if not frequency > 0:
        raise MeasureError(f"the tone frequency {frequency} is not positive")
    periods = math.floor((end - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError(f"{(end - start) * 1e6:.4g} us holds no whole period at {frequency / 1e6:.6g} MHz")
    return end - periods / frequency, periods


def phasors(time, signal, frequency, start, periods, harmonics):
    """Complex peak amplitude of each harmonic over periods whole periods from start.

    Phases are taken from the window's start. The fundamental must reach at
    least half the amplitude that the window's swing would give a pure tone,
    or the tone is not where it was looked for.

    The simulator's time points are uneven, so the waveform is first resampled
    on an even grid through a cubic spline. On that grid the DFT of whole
    periods leaks nothing from one harmonic into another.
    """
    if np.iscomplexobj(signal):
        raise MeasureError("a waveform must be real")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    end = start + periods / frequency
    if len(time) < 4 or len(signal) != len(time):
        raise MeasureError("a waveform needs at least four points, one for each time")
    if not (np.diff(time) > 0).all():
        raise MeasureError("the time points do not rise strictly")
    if start < time[0] - 1e-15 or end > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:.6g} s to {end:.6g} s is not inside the record")
    if max(harmonics) >= SAMPLES_PER_PERIOD / 2:
        raise MeasureError(f"harmonic {max(harmonics)} is beyond the resampling grid")

    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) / (SAMPLES_PER_PERIOD * frequency)
    samples = CubicSpline(time, signal)(grid)
    phase = 2 * np.pi * np.arange(count) / SAMPLES_PER_PERIOD
    parts = {harmonic: 2 / count * np.sum(samples * np.exp(-1j * harmonic * phase)) for harmonic in {1, *harmonics}}
    swing = samples.max() - samples.min()
    if swing == 0 or abs(parts[1]) < 0.25 * swing:
        raise MeasureError(f"the waveform holds no tone at {frequency / 1e6:.6g} MHz")
    return {harmonic: parts[harmonic] for harmonic in harmonics}


def hd3_dbc(time, signal, frequency, start, periods):
    parts = phasors(time, signal, frequency, start, periods, (1, 3))
    if abs(parts[3]) == 0:
        raise MeasureError("the third harmonic is exactly zero")
    return 20 * math.log10(abs(parts[3]) / abs(parts[1]))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.harmonics", description="HD3 of one column of a wrdata file")
    parser.add_argument("file")
    parser.add_argument("column", help="for example v(x)")
    parser.add_argument("--frequency", type=float, required=True, help="the fundamental in Hz")
    parser.add_argument("--start", type=float, help="first time to use, in s (default: the middle of the record)")
    options = parser.parse_args(arguments)

    def measure():
        data = table.read(options.file)
        time = table.scale(data, "time")
        start = (time[0] + time[-1]) / 2 if options.start is None else options.start
        begin, periods = whole_periods(options.frequency, start, time[-1])
        return {"hd3_dbc": hd3_dbc(time, data[options.column], options.frequency, begin, periods)}

    cli.main("measure.harmonics", measure)


if __name__ == "__main__":
    main(sys.argv[1:])
