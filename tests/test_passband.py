import math

import numpy as np
import pytest

from measure import MeasureError, passband
from synthetic import figures, run_module, uneven_time, write_wrdata


def gate(time, opened, closed):
    return ((time > opened) & (time <= closed)).astype(float)


def tone(time, frequency, amplitude, opened, closed, phase=0.0):
    """A tone that starts at opened and stops at closed, as the decks' gated sources do."""
    return amplitude * np.sin(2 * np.pi * frequency * time + phase) * gate(time, opened, closed)


def filtered(time, frequency, amplitude, gain_db, opened, closed, settle):
    """A filter's output to that tone: the steady tone with a decaying start, a third harmonic and an offset."""
    gain = 10 ** (gain_db / 20)
    decay = 1 - np.exp(-np.clip(time - opened, 0, None) / settle)
    steady = gain * amplitude * (np.sin(2 * np.pi * frequency * time - 0.4) + 0.003 * np.sin(6 * np.pi * frequency * time))
    return 2e-6 + steady * decay * gate(time, opened, closed)


def test_gain_of_a_known_tone():
    time = uneven_time(7e-6, 1 / 6.4e6 / 60)
    source = tone(time, 6.4e6, 10e-6, 1e-6, 6e-6)
    output = filtered(time, 6.4e6, 10e-6, -1.3, 1e-6, 6e-6, 0.2e-6)
    start, periods = passband.settled_window(time, gate(time, 1e-6, 6e-6), 6.4e6)
    assert start >= 1e-6 + 2 / 3 * 5e-6 - 1e-12
    assert periods == math.floor(5e-6 / 3 * 6.4e6)
    assert passband.gain_db(time, output, source, 6.4e6, start, periods) == pytest.approx(-1.3, abs=0.01)


def test_gain_at_the_wrong_frequency_fails():
    time = uneven_time(7e-6, 1 / 8e6 / 60)
    source = tone(time, 8e6, 10e-6, 1e-6, 6e-6)
    start, periods = passband.settled_window(time, gate(time, 1e-6, 6e-6), 4e6)
    with pytest.raises(MeasureError, match="no tone"):
        passband.gain_db(time, source, source, 4e6, start, periods)


@pytest.mark.parametrize("edges", [[], [2e-6], [1e-6, 2e-6, 3e-6, 4e-6]])
def test_gate_that_does_not_open_and_close_once_fails(edges):
    time = np.linspace(0, 5e-6, 501)
    level = np.zeros(len(time))
    for edge in edges:
        level = np.where(time > edge, 1 - level, level)
    with pytest.raises(MeasureError):
        passband.gate_window(time, level)


def test_gate_open_from_the_start_fails():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(MeasureError):
        passband.gate_window(time, gate(time, -1, 3e-6))


@pytest.mark.parametrize("gains, worst", [
    ([-1.2, 0.7], 1.2),
    ([0.7, -1.2], 1.2),
    ([1.5, -0.3], 1.5),
    ([-0.3, 1.5], 1.5),
])
def test_worst_error_in_either_order(gains, worst):
    assert passband.worst_error_db(gains) == worst


def test_worst_error_of_nothing_fails():
    with pytest.raises(MeasureError):
        passband.worst_error_db([])


def write_tone_run(path, gain_hi_db, gain_lo_db, f_hi=7.3e6, f_lo=1.85e6):
    time = uneven_time(29e-6, 2e-9)
    gate_hi, gate_lo = gate(time, 7e-6, 13e-6), gate(time, 16e-6, 28e-6)
    source = tone(time, f_hi, 10e-6, 7e-6, 13e-6) + tone(time, f_lo, 10e-6, 16e-6, 28e-6)
    output = (filtered(time, f_hi, 10e-6, gain_hi_db, 7e-6, 13e-6, 0.2e-6)
              + filtered(time, f_lo, 10e-6, gain_lo_db, 16e-6, 28e-6, 0.8e-6))
    write_wrdata(path, "time", time, {
        "i(vload)": output, "i(vmixer)": source, "v(gate_hi)": gate_hi, "v(gate_lo)": gate_lo,
        "tone_hi_hz": np.full(len(time), f_hi), "tone_lo_hz": np.full(len(time), f_lo)})


@pytest.mark.parametrize("gain_hi, gain_lo", [(-0.6, 1.4), (1.4, -0.6), (-1.7, 0.2), (0.2, -1.7)])
def test_tone_post_script(tmp_path, gain_hi, gain_lo):
    write_tone_run(tmp_path / "tone.dat", gain_hi, gain_lo)
    done = run_module("measure.tone", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["gain_hi_db"] == pytest.approx(gain_hi, abs=0.02)
    assert found["gain_lo_db"] == pytest.approx(gain_lo, abs=0.02)
    assert found["pass_err_db"] == pytest.approx(max(abs(gain_hi), abs(gain_lo)), abs=0.02)


def test_tone_post_script_with_swapped_frequencies_fails(tmp_path):
    write_tone_run(tmp_path / "tone.dat", -0.5, 0.5)
    text = (tmp_path / "tone.dat").read_text().splitlines()
    header = text[0].replace("tone_hi_hz", "tone_xx_hz").replace("tone_lo_hz", "tone_hi_hz").replace("tone_xx_hz", "tone_lo_hz")
    (tmp_path / "tone.dat").write_text("\n".join([header] + text[1:]))
    done = run_module("measure.tone", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_tone_post_script_on_an_empty_file_fails(tmp_path):
    (tmp_path / "tone.dat").write_text("")
    done = run_module("measure.tone", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_startup_post_script(tmp_path):
    time = uneven_time(12e-6, 2e-9)
    write_wrdata(tmp_path / "startup.dat", "time", time, {
        "i(vload)": filtered(time, 8.4e6, 10e-6, 0.9, 7e-6, 11e-6, 0.2e-6),
        "i(vmixer)": tone(time, 8.4e6, 10e-6, 7e-6, 11e-6),
        "v(gate)": gate(time, 7e-6, 11e-6),
        "tone_hz": np.full(len(time), 8.4e6)})
    done = run_module("measure.startup", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain_db"] == pytest.approx(0.9, abs=0.02)


def test_startup_post_script_with_a_dead_filter_fails(tmp_path):
    time = uneven_time(12e-6, 2e-9)
    write_wrdata(tmp_path / "startup.dat", "time", time, {
        "i(vload)": np.full(len(time), 3e-6),
        "i(vmixer)": tone(time, 8.4e6, 10e-6, 7e-6, 11e-6),
        "v(gate)": gate(time, 7e-6, 11e-6),
        "tone_hz": np.full(len(time), 8.4e6)})
    done = run_module("measure.startup", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def write_hd3_run(path, hd3_dbc, residue):
    """An output with a known HD3 during the tone, then a decay onto a lasting oscillation of amplitude residue."""
    time = uneven_time(17e-6, 1e-9)
    frequency, opened, closed = 7.7e6, 7e-6, 13e-6
    phase = 2 * np.pi * frequency * time
    during = 10e-6 * (np.sin(phase) + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 0.5)) * gate(time, opened, closed)
    after = (time > closed) * (10e-6 * np.exp(-(time - closed) / 0.2e-6) + residue) * np.sin(phase)
    write_wrdata(path, "time", time, {
        "i(vload)": 1e-6 + during + after, "v(gate)": gate(time, opened, closed),
        "tone_hz": np.full(len(time), frequency)})


@pytest.mark.parametrize("hd3, residue, ringdown", [(-43.0, 1e-8, -60.0), (-58.0, 3e-6, -10.46)])
def test_hd3_post_script(tmp_path, hd3, residue, ringdown):
    write_hd3_run(tmp_path / "hd3.dat", hd3, residue)
    done = run_module("measure.hd3", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["hd3_dbc"] == pytest.approx(hd3, abs=0.05)
    assert found["ringdown_dbc"] == pytest.approx(ringdown, abs=0.1)


def test_hd3_post_script_with_a_short_record_fails(tmp_path):
    write_hd3_run(tmp_path / "hd3.dat", -50.0, 1e-8)
    lines = (tmp_path / "hd3.dat").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 15e-6]
    (tmp_path / "hd3.dat").write_text("\n".join(lines[:1] + kept))
    done = run_module("measure.hd3", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
