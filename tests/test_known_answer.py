import math
import os
import pathlib
import re
import subprocess

import pytest

from measure import response, table

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "r1_ideal.sp"


def test_ideal_filter_around_the_bench_source(tmp_path):
    """Ideal conveyors, nominal passives and the bench's mixer model, high range.

    The mixer's 200 kOhm sits across R3 and its 0.2 pF adds to C2, so
    Q = (R3 || Rs) / R1 * sqrt((C2 + Cs) / C1) = 4.75 and the gain is
    (R3 || Rs) / R4 = -0.52 dB.
    """
    environment = {key: value for key, value in os.environ.items() if key not in ("SPICE_SCRIPTS", "SPICE_LIB_DIR")}
    environment["HOME"] = str(tmp_path)
    done = subprocess.run(["ngspice", "-b", str(CASE)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    data = table.read(tmp_path / "ac_hi.dat")
    centre = response.centre(table.scale(data, "frequency"), data["i(vload)"])
    r3 = 1 / (1 / 12.4e3 + 1 / 200e3)
    c2 = 8e-12 + 0.2e-12
    assert centre.q == pytest.approx(r3 / 2.49e3 * math.sqrt(c2 / 8e-12), rel=2e-3)
    assert centre.q == pytest.approx(4.75, abs=0.01)
    assert centre.gain_db == pytest.approx(20 * math.log10(r3 / 12.4e3), abs=0.01)
    assert centre.gain_db == pytest.approx(-0.52, abs=0.01)
    assert centre.f0 == pytest.approx(1 / (2 * math.pi * 2.49e3 * math.sqrt(8e-12 * c2)), rel=1e-3)

    # the f0 search that the tone decks run inside ngspice
    searched = re.search(r"(?m)^tone_hz\s*=\s*(\S+)", done.stdout)
    assert searched, done.stdout
    assert float(searched[1]) == pytest.approx(centre.f0, rel=1e-3)
