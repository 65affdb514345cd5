import numpy as np
import pytest

from measure import MeasureError, table
from synthetic import write_wrdata


def test_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.dat"
    frequency = np.array([1e6, 2e6, 3e6])
    response = np.array([1 + 2j, -3 + 0.5j, 0.25 - 4j])
    write_wrdata(path, "frequency", frequency, {"i(vload)": response, "v(gate)": np.array([0.0, 1.0, 0.0])})
    data = table.read(path)
    assert np.allclose(table.scale(data, "frequency"), frequency)
    assert np.allclose(data["i(vload)"], response)
    assert np.allclose(data["V(GATE)"], [0, 1, 0])


def test_constant_column(tmp_path):
    path = tmp_path / "tone.dat"
    write_wrdata(path, "time", [0, 1e-9, 2e-9], {"tone_hz": [8.1e6] * 3, "i(vload)": [0, 1, 2]})
    data = table.read(path)
    assert table.constant(data, "tone_hz") == 8.1e6
    with pytest.raises(MeasureError):
        table.constant(data, "i(vload)")


@pytest.mark.parametrize("text", [
    "",
    " frequency i(vload) i(vload)\n",
    " 1.0e6 2.0e-1 3.0e-1\n 2.0e6 2.0e-1 3.0e-1\n",
    " frequency i(vload) i(vload)\n 1.0e6 2.0e-1\n",
    " frequency i(vload) i(vload)\n 1.0e6 2.0e-1 3.0e-1 4.0\n",
    " frequency i(vload) i(vload)\n 1.0e6 abc 3.0e-1\n",
    " frequency i(vload) i(vload)\n 1.0e6 nan 3.0e-1\n",
    " frequency i(vload) i(vload)\n 1.0e6 inf 3.0e-1\n",
    " frequency x x x\n 1.0e6 1 2 3\n",
    "\x00\x01\x02\xff\xfe",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "ac.dat"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(MeasureError):
        table.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        table.read(tmp_path / "absent.dat")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "ac.dat"
    write_wrdata(path, "frequency", [1e6, 2e6], {"i(vload)": [1j, 2j]})
    with pytest.raises(MeasureError):
        table.read(path)["i(vprobe_in)"]


@pytest.mark.parametrize("scale", [[1e6, 1e6, 3e6], [3e6, 2e6, 1e6]])
def test_scale_must_rise(tmp_path, scale):
    path = tmp_path / "ac.dat"
    write_wrdata(path, "frequency", scale, {"i(vload)": [1j, 2j, 3j]})
    with pytest.raises(MeasureError):
        table.scale(table.read(path), "frequency")
