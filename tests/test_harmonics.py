import math

import numpy as np
import pytest

from measure import MeasureError, harmonics
from synthetic import figures, run_module, uneven_time, write_wrdata

# 20% below the nominal 8 MHz
FREQUENCY = 6.4e6


def distorted(time, hd2_dbc, hd3_dbc, amplitude=10e-6, offset=3e-6):
    phase = 2 * np.pi * FREQUENCY * time
    return (offset + amplitude * np.sin(phase + 0.3)
            + amplitude * 10 ** (hd2_dbc / 20) * np.cos(2 * phase)
            + amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * phase - 1.1))


@pytest.mark.parametrize("hd3", [-35.0, -47.0, -62.0])
def test_known_hd3(hd3):
    time = uneven_time(3e-6, 1 / FREQUENCY / 80)
    start, periods = harmonics.whole_periods(FREQUENCY, 1e-6, time[-1])
    assert harmonics.hd3_dbc(time, distorted(time, -30.0, hd3), FREQUENCY, start, periods) == pytest.approx(hd3, abs=0.05)


def test_fundamental_amplitude_and_phase():
    time = uneven_time(3e-6, 1 / FREQUENCY / 80)
    parts = harmonics.phasors(time, distorted(time, -40, -50), FREQUENCY, 5 / FREQUENCY, 8, (1,))
    assert abs(parts[1]) == pytest.approx(10e-6, rel=1e-4)
    # sin(x + 0.3) is the phasor exp(j(0.3 - pi/2)), with x zero at the window's start
    assert np.angle(parts[1]) == pytest.approx(0.3 - math.pi / 2, abs=1e-3)


def test_whole_periods_end_at_the_end():
    start, periods = harmonics.whole_periods(8e6, 1e-6, 3.05e-6)
    assert periods == 16
    assert start == pytest.approx(3.05e-6 - 2e-6)


def test_window_shorter_than_a_period_fails():
    with pytest.raises(MeasureError):
        harmonics.whole_periods(8e6, 1e-6, 1.1e-6)


def test_window_outside_record_fails():
    time = uneven_time(2e-6, 1e-9)
    with pytest.raises(MeasureError):
        harmonics.phasors(time, np.sin(time), FREQUENCY, 1.5e-6, 8, (1, 3))


def test_time_not_rising_fails():
    time = np.array([0, 1e-9, 1e-9, 2e-9, 3e-9, 4e-9])
    with pytest.raises(MeasureError):
        harmonics.phasors(time, np.zeros(6), 1e8, 0, 1, (1, 3))


def write_block_bench(path, hd3):
    time = uneven_time(4e-6, 1 / 8e6 / 80)
    phase = 2 * np.pi * 8e6 * time
    wave = 0.6 + 0.124 * np.sin(phase) + 0.124 * 10 ** (hd3 / 20) * np.sin(3 * phase)
    write_wrdata(path, "time", time, {"v(x)": wave, "v(y)": np.full(len(time), 0.6)})


def test_block_bench_command(tmp_path):
    write_block_bench(tmp_path / "iccii_hd3.dat", -53.0)
    done = run_module("measure.harmonics", [str(tmp_path / "iccii_hd3.dat"), "v(x)", "--frequency", "8e6"])
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["hd3_dbc"] == pytest.approx(-53.0, abs=0.05)


@pytest.mark.parametrize("arguments", [
    ["absent.dat", "v(x)", "--frequency", "8e6"],
    ["iccii_hd3.dat", "v(z)", "--frequency", "8e6"],
    ["iccii_hd3.dat", "v(y)", "--frequency", "8e6"],
    ["iccii_hd3.dat", "v(x)", "--frequency", "0"],
    ["iccii_hd3.dat", "v(x)"],
])
def test_block_bench_command_fails(tmp_path, arguments):
    write_block_bench(tmp_path / "iccii_hd3.dat", -53.0)
    arguments = [str(tmp_path / arguments[0]), *arguments[1:]]
    done = run_module("measure.harmonics", arguments)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
