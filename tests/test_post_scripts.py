import pytest

from synthetic import figures, run_module


@pytest.mark.parametrize("module", ["measure.ac", "measure.follower", "measure.hd3", "measure.loop", "measure.midloop", "measure.noise", "measure.startup", "measure.tone"])
def test_empty_run_folder_fails(tmp_path, module):
    done = run_module(module, folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
    assert "measure." in done.stderr


@pytest.mark.parametrize("module, name", [
    ("measure.ac", "ac_hi.dat"),
    ("measure.follower", "follower_voltage.dat"),
    ("measure.hd3", "hd3.dat"),
    ("measure.loop", "loop_filter.dat"),
    ("measure.midloop", "midloop_voltage.dat"),
    ("measure.startup", "startup.dat"),
    ("measure.tone", "tone.dat"),
])
def test_nan_in_the_data_fails(tmp_path, module, name):
    (tmp_path / name).write_text(" time i(vload)\n 0.0 1.0\n 1.0e-9 nan\n 2.0e-9 0.5\n")
    done = run_module(module, folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
