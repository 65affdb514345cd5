"""Shared entry for the benches' post-scripts."""

import math
import os
import pathlib
import sys

from . import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return pathlib.Path(folder)


def main(name, measure):
    """Print every figure that measure() returns, or none of them and exit 1.

    The figures are printed only once all of them are made, so that a run
    which fails half-way never leaves a partial set behind.
    """
    try:
        figures = measure()
        for key, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{key} came out as {value}")
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
