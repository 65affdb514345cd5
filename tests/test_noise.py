import math

import pytest

from measure import MeasureError, noise, rawfile
from synthetic import figures, run_module


def write_raw(path, vectors, points=1):
    """An ngspice ASCII raw file with one plot of real vectors."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    values = [8e6] + list(vectors.values())
    lines.append(f" 0\t{values[0]:.15e}")
    lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def filter_parts(scale=1.0):
    """Three devices with their own sources; totals 3, 4 and 12 nV, so the output is 13 nV.

    The gain from output to input is 1 pA per nV, so the groups read 3, 4 and 12 pA.
    """
    parts = {
        "onoise_n.xdogif.xcore.xr1.nr1": 3e-9,
        "onoise_n.xdogif.xcore.xr1.nr1_body": 3e-9,
        "onoise_n.xdogif.xcore.xmid.xo.nsg13_lv_pmos": 4e-9,
        "onoise_n.xdogif.xcore.xmid.xo.nsg13_lv_pmos_idid": 4e-9,
        "onoise_n.xdogif.xcore.xin.xm1.nsg13_lv_nmos": 12e-9,
        "onoise_n.xdogif.xcore.xin.xm1.nsg13_lv_nmos_idid": 12e-9 * math.sqrt(0.75),
        "onoise_n.xdogif.xcore.xin.xm1.nsg13_lv_nmos_flicker": 12e-9 * 0.5,
    }
    parts = {name: value * scale for name, value in parts.items()}
    parts["inoise_spectrum"] = 13e-12
    parts["onoise_spectrum"] = 13e-9
    return parts


def test_groups_of_a_known_breakdown(tmp_path):
    write_raw(tmp_path / "noise_parts.raw", filter_parts())
    found = noise.breakdown(rawfile.read(tmp_path / "noise_parts.raw"))
    assert found["resistors"] == pytest.approx(3e-12, rel=1e-6)
    assert found["vmid"] == pytest.approx(4e-12, rel=1e-6)
    assert found["in_x"] == pytest.approx(12e-12, rel=1e-6)
    assert found["fb_z"] == 0


def test_groups_that_miss_the_total_fail(tmp_path):
    write_raw(tmp_path / "noise_parts.raw", filter_parts(scale=0.5))
    with pytest.raises(MeasureError):
        noise.breakdown(rawfile.read(tmp_path / "noise_parts.raw"))


def test_a_device_of_no_group_fails(tmp_path):
    parts = filter_parts()
    parts["onoise_n.xstranger.xm9.nsg13_lv_nmos"] = 1e-15
    write_raw(tmp_path / "noise_parts.raw", parts)
    with pytest.raises(MeasureError):
        noise.breakdown(rawfile.read(tmp_path / "noise_parts.raw"))


def test_post_script_prints_each_group(tmp_path):
    write_raw(tmp_path / "noise_parts.raw", filter_parts())
    done = run_module("measure.noise", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["noise_vmid_pa"] == pytest.approx(4.0, rel=1e-5)
    assert found["noise_in_x_pa"] == pytest.approx(12.0, rel=1e-5)


def test_garbled_raw_fails(tmp_path):
    write_raw(tmp_path / "noise_parts.raw", filter_parts())
    text = (tmp_path / "noise_parts.raw").read_text().splitlines()
    (tmp_path / "noise_parts.raw").write_text("\n".join(text[:-2]) + "\n")
    done = run_module("measure.noise", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_missing_raw_fails(tmp_path):
    done = run_module("measure.noise", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
