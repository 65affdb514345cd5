import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError, margin
from synthetic import bandpass, figures, run_module, write_wrdata

SWEEP = np.logspace(6, 11, 251)


def two_pole(frequency, dc_gain, first, second):
    s = 1j * np.asarray(frequency)
    return dc_gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(dc_gain, first, second):
    crossing = brentq(lambda f: abs(two_pole(f, dc_gain, first, second)) - 1, first, 1e12)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


def probe_runs(frequency, transconductance, load, sense):
    """Tian probe readings of a transconductor gm from the sense node to the driven node.

    The driven node has conductance load to ground and the sense node has
    admittance sense, so the loop gain is gm / (load + sense).
    """
    right = 1 / (1 + (transconductance + sense) / load)
    left = right - 1
    node = 1 / (sense + load + transconductance)
    probe_current = -sense * node
    return left, right, probe_current


def test_tian_return_ratio_of_a_loaded_loop():
    gm = two_pole(SWEEP, 0.1, 1e6, 3e9)
    load = np.full(len(SWEEP), 1e-4)
    sense = 2j * np.pi * SWEEP * 20e-15
    ratio = margin.tian_return_ratio(*probe_runs(SWEEP, gm, load, sense))
    assert np.allclose(ratio, gm / (load + sense), rtol=1e-9)
    # voltage injection alone reads the gain high where the sense node loads the loop
    left, right, _ = probe_runs(SWEEP, gm, load, sense)
    assert abs(-left[-1] / right[-1]) > 1.5 * abs(ratio[-1])


@pytest.mark.parametrize("dc_gain, first, second", [(1e3, 1e6, 3e9), (300, 2e6, 4e8), (1e4, 1e5, 5e9)])
def test_two_pole_margin(dc_gain, first, second):
    expected, crossing = two_pole_margin(dc_gain, first, second)
    degrees, found = margin.phase_margin(SWEEP, two_pole(SWEEP, dc_gain, first, second), 24e6)
    assert degrees == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(crossing, rel=0.01)


def notch(frequency, centre):
    s = 1j * np.asarray(frequency) / centre
    return (s * s + s / 10 + 1) / (s * s + s / 0.5 + 1)


def test_crossings_near_f0_are_ignored_above_the_floor():
    # a deep dip at 8 MHz crosses unity twice there, as the closed filter's resonance does
    def loop(frequency):
        return two_pole(frequency, 100, 1e6, 3e9) * notch(frequency, 8e6)

    ratio = loop(SWEEP)
    crossing = brentq(lambda f: abs(loop(f)) - 1, 24e6, 1e10)
    expected = 180 + math.degrees(np.angle(loop(crossing)))
    degrees, found = margin.phase_margin(SWEEP, ratio, 24e6)
    assert degrees == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(crossing, rel=0.01)
    with pytest.raises(MeasureError, match="3 times"):
        margin.phase_margin(SWEEP, ratio, 1e6)


def test_two_crossings_fail():
    ratio = two_pole(SWEEP, 1e3, 1e6, 3e9) + 4 * bandpass(SWEEP, 3e9, 8)
    with pytest.raises(MeasureError, match="3 times"):
        margin.phase_margin(SWEEP, ratio, 24e6)


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="0 times"):
        margin.phase_margin(SWEEP, two_pole(SWEEP, 1e9, 1e12, 1e13), 24e6)


def test_crossing_below_the_floor_only_fails():
    with pytest.raises(MeasureError, match="0 times"):
        margin.phase_margin(SWEEP, two_pole(SWEEP, 10, 1e6, 1e9), 24e6)


def test_low_frequency_path_below_the_floor_is_ignored():
    # a second path through two open integrators, which turns the sign over at 1 MHz
    s = 1j * SWEEP
    dc_gain, first, second = 1e3, 1e6, 3e9
    other = 2 * (3e6 / s) ** 2
    ratio = two_pole(SWEEP, dc_gain, first, second) * (1 + other)
    assert ratio[0].real < 0
    degrees, found = margin.phase_margin(SWEEP, ratio, 24e6)
    expected, crossing = two_pole_margin(dc_gain, first, second)
    assert abs(degrees - expected) < 1.0
    assert abs(found / crossing - 1) < 0.02


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="negative feedback"):
        margin.phase_margin(SWEEP, -two_pole(SWEEP, 1e3, 1e6, 3e9), 24e6)


def write_loop_run(folder, margins):
    """The loop bench's files, with the filter at 8 MHz and a different second pole for each conveyor."""
    sweep = np.logspace(6, 8, 401)
    write_wrdata(folder / "loop_filter.dat", "frequency", sweep, {"i(vload)": bandpass(sweep, 8e6, 5)})
    for name, second in margins.items():
        gm = two_pole(SWEEP, 0.1, 1e6, second)
        left, right, probe_current = probe_runs(SWEEP, gm, np.full(len(SWEEP), 1e-4), 2j * np.pi * SWEEP * 20e-15)
        write_wrdata(folder / f"loop_{name}_voltage.dat", "frequency", SWEEP, {f"v(x_{name})": left, f"v(xs_{name})": right})
        write_wrdata(folder / f"loop_{name}_current.dat", "frequency", SWEEP, {f"i(vprobe_{name})": probe_current})


def test_loop_post_script(tmp_path):
    seconds = {"in": 3e9, "fb": 1e9, "out": 6e9}
    write_loop_run(tmp_path, seconds)
    done = run_module("measure.loop", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for name, second in seconds.items():
        gm = two_pole(SWEEP, 0.1, 1e6, second)
        ratio = gm / (1e-4 + 2j * np.pi * SWEEP * 20e-15)
        expected, crossing = margin.phase_margin(SWEEP, ratio, 24e6)
        assert found[f"pm_{name}_deg"] == pytest.approx(expected, rel=1e-5)
        assert found[f"unity_{name}_mhz"] == pytest.approx(crossing / 1e6, rel=1e-5)
    assert found["pm_fb_deg"] < found["pm_in_deg"] < found["pm_out_deg"]


@pytest.mark.parametrize("absent", ["loop_filter.dat", "loop_fb_current.dat", "loop_out_voltage.dat"])
def test_loop_post_script_with_a_file_missing_fails(tmp_path, absent):
    write_loop_run(tmp_path, {"in": 3e9, "fb": 1e9, "out": 6e9})
    (tmp_path / absent).unlink()
    done = run_module("measure.loop", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def write_midloop_run(folder, second, impedance):
    """The midloop bench's files: a two-pole buffer loop, and a vmid impedance."""
    sweep = np.logspace(3, 9, 241)
    gm = two_pole(sweep, 1e4, 1e3, second)
    left, right, probe_current = probe_runs(sweep, gm, np.full(len(sweep), 1.0), 2j * np.pi * sweep * 20e-15)
    write_wrdata(folder / "midloop_voltage.dat", "frequency", sweep, {"v(vmid)": left, "v(vmid_fb)": right})
    write_wrdata(folder / "midloop_current.dat", "frequency", sweep, {"i(vprobe)": probe_current, "v(vmid)": impedance(sweep)})
    return sweep, gm / (1.0 + 2j * np.pi * sweep * 20e-15)


def test_midloop_post_script(tmp_path):
    # 2 Ohm and 0.4 uH, so 20.2 Ohm at 8 MHz with a 2 Ohm real part
    sweep, ratio = write_midloop_run(tmp_path, 80e6, lambda f: 2 + 2j * np.pi * f * 0.4e-6)
    done = run_module("measure.midloop", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    expected, crossing = margin.phase_margin(sweep, ratio, sweep[0])
    assert found["pm_deg"] == pytest.approx(expected, rel=1e-5)
    assert found["f_unity_mhz"] == pytest.approx(crossing / 1e6, rel=1e-5)
    assert found["zout_8m_ohm"] == pytest.approx(abs(2 + 2j * np.pi * 8e6 * 0.4e-6), rel=1e-2)
    assert found["zout_re_8m_ohm"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("absent", ["midloop_voltage.dat", "midloop_current.dat"])
def test_midloop_post_script_with_a_file_missing_fails(tmp_path, absent):
    write_midloop_run(tmp_path, 80e6, lambda f: np.full(len(f), 2.0))
    (tmp_path / absent).unlink()
    done = run_module("measure.midloop", folder=tmp_path)
    assert done.returncode != 0


def test_midloop_post_script_short_of_8_mhz_fails(tmp_path):
    sweep = np.logspace(3, 6, 61)
    left, right, probe_current = probe_runs(sweep, two_pole(sweep, 1e4, 1e3, 80e6), np.ones(len(sweep)), 0)
    write_wrdata(tmp_path / "midloop_voltage.dat", "frequency", sweep, {"v(vmid)": left, "v(vmid_fb)": right})
    write_wrdata(tmp_path / "midloop_current.dat", "frequency", sweep, {"i(vprobe)": probe_current, "v(vmid)": np.full(len(sweep), 2.0)})
    done = run_module("measure.midloop", folder=tmp_path)
    assert done.returncode != 0
    assert "8e+06" in done.stderr
