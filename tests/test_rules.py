import json
import pathlib

import gdstk
import pytest

from layout import rules

CASES = json.loads((pathlib.Path(__file__).parent / "cases" / "layout_rules.json").read_text())


def write(folder, name, shapes, base=True):
    cell = gdstk.Cell(name)
    for layer, datatype, x0, y0, x1, y1 in shapes + (CASES["base"] if base else []):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def layers_of(folder, name, shapes, base=True):
    return rules.load(write(folder, name, shapes, base))[1]


def check(paths):
    return rules.main([str(path) for path in paths])


def rule(name):
    return next(one for one in rules.WIDE_RULES if one.name == name)


def test_tie_distance_is_the_farthest_point(tmp_path):
    distance, where = rules.tie_distance(layers_of(tmp_path, "case", CASES["tie_16um"], base=False))
    assert distance == pytest.approx(16.0, abs=0.02)
    assert where[0] < 1.0
    assert check([write(tmp_path, "case", CASES["tie_16um"], base=False)]) == 0


def test_tie_too_far_fails(tmp_path):
    distance, _ = rules.tie_distance(layers_of(tmp_path, "case", CASES["tie_22um"], base=False))
    assert distance == pytest.approx(22.0, abs=0.02)
    assert check([write(tmp_path, "case", CASES["tie_22um"], base=False)]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_tie_worst_of_two_areas_in_either_order(tmp_path, order):
    distance, where = rules.tie_distance(layers_of(tmp_path, "case", CASES["tie_12um_and_18um"][::order], base=False))
    assert distance == pytest.approx(18.0, abs=0.02)
    assert where[0] < 2.0


def test_active_in_a_well_is_no_nplus_area(tmp_path):
    distance, _ = rules.tie_distance(layers_of(tmp_path, "case", CASES["well_tie_far_away"], base=False))
    assert distance == pytest.approx(10.0, abs=0.02)


def test_wide_metal2_space_below_limit_fails(tmp_path):
    space, _ = rules.wide_space(layers_of(tmp_path, "case", CASES["metal2_wide_023"]), rule("M2.e"))
    assert space == pytest.approx(0.23, abs=1e-4)
    assert check([write(tmp_path, "case", CASES["metal2_wide_023"])]) == 1


def test_wide_metal2_space_at_limit_passes(tmp_path):
    space, where = rules.wide_space(layers_of(tmp_path, "case", CASES["metal2_wide_025"]), rule("M2.e"))
    assert space == pytest.approx(0.25, abs=1e-4)
    assert where[1] == pytest.approx(0.625, abs=1e-3)
    assert check([write(tmp_path, "case", CASES["metal2_wide_025"])]) == 0


def test_short_run_and_narrow_line_are_not_counted(tmp_path):
    assert rules.wide_space(layers_of(tmp_path, "short", CASES["metal2_short_run"]), rule("M2.e"))[0] is None
    assert rules.wide_space(layers_of(tmp_path, "narrow", CASES["metal2_not_wide"]), rule("M2.e"))[0] is None


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_worst_of_two_in_either_order(tmp_path, order):
    space, _ = rules.wide_space(layers_of(tmp_path, "case", CASES["metal2_026_and_030"][::order]), rule("M2.e"))
    assert space == pytest.approx(0.26, abs=1e-4)


def test_wide_metal1_uses_its_own_limit(tmp_path):
    space, _ = rules.wide_space(layers_of(tmp_path, "case", CASES["metal1_wide_020"]), rule("M1.e"))
    assert space == pytest.approx(0.2, abs=1e-4)
    assert check([write(tmp_path, "case", CASES["metal1_wide_020"])]) == 1


def test_ring_measures_its_hole_not_its_cut(tmp_path):
    space, _ = rules.wide_space(layers_of(tmp_path, "case", CASES["metal3_ring"]), rule("M3.e"))
    assert space == pytest.approx(3.0, abs=1e-4)


def test_wide_topmetal2_needs_five_um(tmp_path):
    space, _ = rules.wide_space(layers_of(tmp_path, "case", CASES["topmetal2_wide_4um"]), rule("TM2.bR"))
    assert space == pytest.approx(4.0, abs=1e-4)
    assert check([write(tmp_path, "case", CASES["topmetal2_wide_4um"])]) == 1


def test_missing_layer_fails(tmp_path):
    assert check([write(tmp_path, "case", CASES["no_psd"], base=False)]) == 1


def test_garbled_or_absent_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert check([garbled]) == 1
    assert check([tmp_path / "absent.gds"]) == 1
