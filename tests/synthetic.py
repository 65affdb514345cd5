"""Known-answer signals and the files the decks would write for them."""

import os
import pathlib
import subprocess
import sys

import numpy as np
from scipy import signal as signal_tools

ROOT = pathlib.Path(__file__).resolve().parent.parent


def bandpass(frequency, f0, q, gain=1.0):
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * f0
    return gain * (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def bandpass_response(time, signal, f0, q, gain=1.0):
    """The time response of that bandpass to a signal sampled on an even grid."""
    w0 = 2 * np.pi * f0
    system = signal_tools.lti([gain * w0 / q, 0], [1, w0 / q, w0 * w0])
    return signal_tools.lsim(system, signal, time)[1]


def thin_out(time, seed=1, keep=0.6):
    """Indices of an uneven subset of an even grid, first and last points kept."""
    generator = np.random.default_rng(seed)
    chosen = generator.random(len(time)) < keep
    chosen[0] = chosen[-1] = True
    return np.flatnonzero(chosen)


def write_wrdata(path, scale_name, scale, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names, fields = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values.astype(float))
    header = " " + " ".join(f"{name:<17}" for name in names)
    np.savetxt(path, np.column_stack(fields), fmt="% .10e", header=header, comments="")


def uneven_time(stop, step, seed=1):
    """Time points like a simulator's: uneven steps of 0.3 to 1 times step."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def run_module(module, arguments=(), folder=None):
    """Run a measure module as a bench post-script does, from the project root."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    """The name = number lines of a post-script's output."""
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found
