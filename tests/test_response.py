import math

import numpy as np
import pytest

from measure import MeasureError, response
from synthetic import bandpass, figures, run_module, write_wrdata

SWEEP = np.logspace(6, 8, 401)


def half_power_points(f0, q):
    root = math.sqrt(1 + 1 / (4 * q * q))
    return f0 * (root - 1 / (2 * q)), f0 * (root + 1 / (2 * q))


@pytest.mark.parametrize("f0, q, gain", [
    (8e6, 5.0, 1.0),
    (6.4e6, 4.0, 0.85),
    (9.6e6, 6.25, 1.2),
])
def test_known_bandpass(f0, q, gain):
    centre = response.centre(SWEEP, bandpass(SWEEP, f0, q, gain))
    lower, upper = half_power_points(f0, q)
    assert centre.f0 == pytest.approx(f0, rel=1e-3)
    assert centre.q == pytest.approx(q, rel=2e-3)
    assert centre.gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert centre.lower == pytest.approx(lower, rel=1e-3)
    assert centre.upper == pytest.approx(upper, rel=1e-3)


def test_phase_does_not_matter():
    plain = response.centre(SWEEP, bandpass(SWEEP, 8e6, 5))
    turned = response.centre(SWEEP, -1j * bandpass(SWEEP, 8e6, 5))
    assert turned.f0 == pytest.approx(plain.f0, rel=1e-9)
    assert turned.q == pytest.approx(plain.q, rel=1e-9)


def test_low_side_missing_fails():
    sweep = np.logspace(np.log10(7.6e6), 8, 200)
    with pytest.raises(MeasureError, match="low side"):
        response.centre(sweep, bandpass(sweep, 8e6, 5))


def test_high_side_missing_fails():
    sweep = np.logspace(6, np.log10(8.5e6), 200)
    with pytest.raises(MeasureError, match="high side"):
        response.centre(sweep, bandpass(sweep, 8e6, 5))


def test_no_peak_fails():
    lowpass = 1 / (1 + 1j * SWEEP / 8e6)
    with pytest.raises(MeasureError, match="no peak"):
        response.centre(SWEEP, lowpass)


def test_zero_point_fails():
    values = bandpass(SWEEP, 8e6, 5)
    values[10] = 0
    with pytest.raises(MeasureError):
        response.centre(SWEEP, values)


def write_ranges(folder, f0_hi, q_hi, gain_hi, f0_lo, q_lo, gain_lo):
    write_wrdata(folder / "ac_hi.dat", "frequency", SWEEP, {"i(vload)": bandpass(SWEEP, f0_hi, q_hi, gain_hi)})
    sweep = SWEEP / 4
    write_wrdata(folder / "ac_lo.dat", "frequency", sweep, {"i(vload)": bandpass(sweep, f0_lo, q_lo, gain_lo)})


def test_ac_post_script(tmp_path):
    write_ranges(tmp_path, 7.2e6, 4.4, 0.9, 1.92e6, 5.3, 1.1)
    done = run_module("measure.ac", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["f0_hi_mhz"] == pytest.approx(7.2, rel=1e-3)
    assert found["q_hi"] == pytest.approx(4.4, rel=2e-3)
    assert found["gain_hi_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert found["f0_lo_mhz"] == pytest.approx(1.92, rel=1e-3)
    assert found["q_lo"] == pytest.approx(5.3, rel=2e-3)
    assert found["gain_lo_db"] == pytest.approx(20 * math.log10(1.1), abs=0.01)
    assert found["f0_ratio"] == pytest.approx(7.2 / 1.92, rel=2e-3)
    for band, q in (("hi", 4.4), ("lo", 5.3)):
        assert found[f"stop_{band}_db"] == pytest.approx(20 * math.log10((10 / q) / math.hypot(99, 10 / q)), abs=0.03)
        assert found[f"stop_{band}_err_db"] == pytest.approx(0, abs=0.03)


def test_ac_post_script_without_low_range_fails(tmp_path):
    write_ranges(tmp_path, 8e6, 5, 1, 2e6, 5, 1)
    (tmp_path / "ac_lo.dat").unlink()
    done = run_module("measure.ac", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_ac_post_script_on_garbled_file_fails(tmp_path):
    write_ranges(tmp_path, 8e6, 5, 1, 2e6, 5, 1)
    text = (tmp_path / "ac_hi.dat").read_text().splitlines()
    (tmp_path / "ac_hi.dat").write_text("\n".join(text[:100] + [text[100][:20]] + text[101:]))
    done = run_module("measure.ac", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_ac_post_script_without_run_folder_fails():
    done = run_module("measure.ac")
    assert done.returncode != 0
    assert figures(done.stdout) == {}


@pytest.mark.parametrize("f0, q", [(8e6, 5.0), (6.4e6, 4.0), (9.6e6, 6.25)])
def test_ideal_stopband_matches(f0, q):
    values = bandpass(SWEEP, f0, q, 0.8)
    found = response.centre(SWEEP, values)
    level = response.level_db(SWEEP, values, found, 10 * f0)
    # |H(10 f0)| / |H(f0)| = (10/Q) / hypot(99, 10/Q)
    assert level == pytest.approx(20 * math.log10((10 / q) / math.hypot(99, 10 / q)), abs=0.02)
    assert level - response.ideal_level_db(found, 10 * f0) == pytest.approx(0, abs=0.02)


def test_stopband_zero_reads_its_lift():
    """A zero at 5 f0 lifts 10 f0 by |1 + 2j| against the centre's |1 + 0.2j|, 6.82 dB.

    It also moves the found f0 and Q a little, which the reading takes along.
    """
    f0, q = 8e6, 5.0
    values = bandpass(SWEEP, f0, q) * (1 + 1j * SWEEP / (5 * f0))
    found = response.centre(SWEEP, values)
    error = response.level_db(SWEEP, values, found, 10 * found.f0) - response.ideal_level_db(found, 10 * found.f0)
    assert error == pytest.approx(20 * math.log10(abs(1 + 2j) / abs(1 + 0.2j)), abs=0.05)


def test_stopband_beyond_the_sweep_fails():
    values = bandpass(SWEEP, 12e6, 5.0)
    found = response.centre(SWEEP, values)
    with pytest.raises(MeasureError):
        response.level_db(SWEEP, values, found, 10 * found.f0)
