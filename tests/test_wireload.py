import pathlib

import pytest

from layout import wireload

CASES = pathlib.Path(__file__).parent / "cases" / "wireload"
SCHEMATIC = (CASES / "schematic.spice").read_text()
EXTRACTED = (CASES / "extracted.spice").read_text()


def loads():
    return wireload.lumped(EXTRACTED, wireload.schematic_nets(SCHEMATIC, "cell"), "cell")


def test_each_net_takes_every_capacitor_on_it():
    load = loads()
    assert load["a"] == pytest.approx(3e-15)
    assert load["b"] == pytest.approx(1.5e-15)
    assert load["n"] == pytest.approx(3e-15)


def test_supplies_unnamed_nets_and_small_loads_are_left_out():
    assert set(loads()) == {"a", "b", "n"}


def test_model_names_are_no_nets():
    nets = wireload.schematic_nets(SCHEMATIC, "cell")
    assert nets == {"a", "b", "c", "n", "vdd", "vss"}


def test_estimate_writes_one_capacitor_a_net_largest_first(tmp_path):
    out = tmp_path / "cell_wires.inc"
    assert wireload.main(["estimate", "cell", str(CASES / "extracted.spice"), str(CASES / "schematic.spice"),
                          "--output", str(out)]) == 0
    lines = [line for line in out.read_text().splitlines() if not line.startswith("*")]
    assert lines == ["Cw_a a vss 3.0f", "Cw_n n vss 3.0f", "Cw_b b vss 1.5f"]


def test_merge_puts_the_loads_inside_the_subcircuit():
    text = wireload.merged_text(SCHEMATIC, "* loads\nCw_a a vss 3.0f\n", "cell")
    body = text.split(".ends")[0]
    assert "Cw_a a vss 3.0f" in body
    assert "XR1 c n vss" in body


def test_merge_finds_its_own_subcircuit_after_another():
    other = ".subckt other p q\nR1 p q 1k\n.ends\n"
    text = wireload.merged_text(other + SCHEMATIC, "Cw_a a vss 3.0f\n", "cell")
    first, second = text.split(".ends", 1)[0], text.split(".ends", 2)[1]
    assert "Cw_a" not in first
    assert "Cw_a a vss 3.0f" in second


@pytest.mark.parametrize("loads_text", ["", "* nothing\n", "Cw_a a vss 3f\nR1 a b 1k\n"])
def test_merge_refuses_a_bad_load_file(loads_text):
    with pytest.raises(wireload.Unreadable):
        wireload.merged_text(SCHEMATIC, loads_text, "cell")


def test_merge_refuses_a_schematic_that_holds_loads_already():
    with pytest.raises(wireload.Unreadable):
        wireload.merged_text(SCHEMATIC.replace(".ends", "Cw_a a vss 1f\n.ends"), "Cw_a a vss 3f\n", "cell")


def test_a_garbled_capacitance_fails():
    with pytest.raises(wireload.Unreadable):
        wireload.lumped(EXTRACTED.replace("2e-15", "two"), {"a", "b", "n"}, "cell")


def test_a_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(wireload.Unreadable):
        wireload.schematic_nets(SCHEMATIC, "other")
    with pytest.raises(wireload.Unreadable):
        wireload.lumped(EXTRACTED.replace("C", "*C"), {"a"}, "cell")
    assert wireload.main(["estimate", "cell", str(tmp_path / "none.spice"), str(CASES / "schematic.spice")]) == 1
