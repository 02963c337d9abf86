"""Substrate-tie distance and wide-metal spacing on small layouts with known answers."""

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import rule_checks  # noqa: E402

DBU = 0.001


def write_gds(path, shapes, top="top"):
    """Write boxes given as (layer, left, bottom, right, top) in um into one cell."""
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    for layer, left, bottom, right, upper in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(kdb.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def tie(left, bottom, size=1.0):
    """A contacted substrate tie: P+ Activ with one contact."""
    return [(rule_checks.ACTIV, left, bottom, left + size, bottom + size),
            (rule_checks.PSD, left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1),
            (rule_checks.CONT, left + 0.4, bottom + 0.4, left + 0.56, bottom + 0.56)]


def nplus(left, bottom, right, top):
    return [(rule_checks.ACTIV, left, bottom, right, top)]


def measure_tie(path):
    layout, cell = rule_checks.load(path, "top")
    return rule_checks.farthest_from_ties(layout, cell)[0]


def test_lu_b_known_distance_passes(tmp_path):
    # far corner of the N+ area at (11, 1), nearest tie corner at (1, 1)
    path = write_gds(tmp_path / "near.gds", tie(0, 0) + nplus(10, 0, 11, 1))
    assert measure_tie(path) == pytest.approx(10.0, abs=0.01)


def test_lu_b_fails_by_a_known_amount(tmp_path, capsys):
    path = write_gds(tmp_path / "far.gds", tie(0, 0) + nplus(20, 0, 22, 1))
    assert measure_tie(path) == pytest.approx(21.0, abs=0.01)
    assert rule_checks.main([str(path), "top"]) == 0
    assert "lu_b_max_um = 21.000" in capsys.readouterr().out


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_lu_b_takes_the_farthest_area_in_either_order(tmp_path, order):
    areas = {"near": nplus(3, 0, 4, 1), "far": nplus(15, 0, 16, 1)}
    path = write_gds(tmp_path / "two.gds", tie(0, 0) + areas[order[0]] + areas[order[1]])
    assert measure_tie(path) == pytest.approx(15.0, abs=0.01)


def test_lu_b_ignores_areas_in_nwell_and_untied_pplus(tmp_path):
    shapes = tie(0, 0) + nplus(5, 0, 6, 1)
    shapes += nplus(40, 0, 41, 1) + [(rule_checks.NWELL, 39, -1, 42, 2)]
    # P+ without a contact, just above the N+ area, is no tie
    shapes += [(rule_checks.ACTIV, 5, 1.5, 6, 2.5), (rule_checks.PSD, 4.9, 1.4, 6.1, 2.6)]
    path = write_gds(tmp_path / "well.gds", shapes)
    assert measure_tie(path) == pytest.approx(5.0, abs=0.01)


def test_lu_b_without_any_tie_fails(tmp_path):
    path = write_gds(tmp_path / "untied.gds", nplus(0, 0, 1, 1))
    assert rule_checks.main([str(path), "top"]) == 1


def spaces(path):
    layout, cell = rule_checks.load(path, "top")
    return {(name, width): (least, short) for name, width, _run, _rule, least, short
            in rule_checks.wide_spaces(layout, cell)}


def wide_and_neighbour(layer, wide_width, length, space, neighbour_width=0.2):
    return [(layer, 0, 0, wide_width, length),
            (layer, wide_width + space, 0, wide_width + space + neighbour_width, length)]


def test_metal1_wide_space_passes(tmp_path):
    path = write_gds(tmp_path / "m1ok.gds", tie(-5, 0) + nplus(-3, 0, -2, 1)
                     + wide_and_neighbour(rule_checks.METALS["metal1"], 0.5, 3.0, 0.25))
    least, short = spaces(path)[("metal1", 0.3)]
    assert least == pytest.approx(0.25)
    assert short == 0


def test_metal1_wide_space_fails_by_a_known_amount(tmp_path, capsys):
    path = write_gds(tmp_path / "m1bad.gds", tie(-5, 0) + nplus(-3, 0, -2, 1)
                     + wide_and_neighbour(rule_checks.METALS["metal1"], 0.5, 3.0, 0.20))
    least, short = spaces(path)[("metal1", 0.3)]
    assert least == pytest.approx(0.20)
    assert short == 1
    assert rule_checks.main([str(path), "top"]) == 0
    assert "wide_space_violations = 1" in capsys.readouterr().out


def test_short_run_and_narrow_line_are_not_judged(tmp_path):
    metal1 = rule_checks.METALS["metal1"]
    shapes = wide_and_neighbour(metal1, 0.5, 0.8, 0.20)
    shapes += [(metal1, 10, 0, 10.3, 3), (metal1, 10.5, 0, 10.7, 3)]
    path = write_gds(tmp_path / "short.gds", shapes)
    least, short = spaces(path)[("metal1", 0.3)]
    assert least is None
    assert short == 0


def test_metal2_wide_space_fails_by_a_known_amount(tmp_path):
    path = write_gds(tmp_path / "m2bad.gds", wide_and_neighbour(rule_checks.METALS["metal2"], 0.5, 3.0, 0.23))
    least, short = spaces(path)[("metal2", 0.39)]
    assert least == pytest.approx(0.23)
    assert short == 1


def test_metal4_very_wide_space_fails_by_a_known_amount(tmp_path):
    path = write_gds(tmp_path / "m4bad.gds", wide_and_neighbour(rule_checks.METALS["metal4"], 11.0, 12.0, 0.5))
    least, short = spaces(path)[("metal4", 10.0)]
    assert least == pytest.approx(0.5)
    assert short == 1
    assert spaces(path)[("metal4", 0.39)][1] == 0


def test_topmetal2_wide_space_fails_by_a_known_amount(tmp_path):
    path = write_gds(tmp_path / "tm2bad.gds", wide_and_neighbour(rule_checks.METALS["topmetal2"], 6.0, 60.0, 4.5, 2.0))
    least, short = spaces(path)[("topmetal2", 5.0)]
    assert least == pytest.approx(4.5)
    assert short == 1


@pytest.mark.parametrize("order", [0.20, 0.30])
def test_least_space_in_either_order(tmp_path, order):
    metal1 = rule_checks.METALS["metal1"]
    other = 0.50 - order
    shapes = [(metal1, 0, 0, 0.5, 3), (metal1, 0.5 + order, 0, 0.7 + order, 3), (metal1, -other - 0.2, 0, -other, 3)]
    least, _short = spaces(write_gds(tmp_path / "both.gds", shapes))[("metal1", 0.3)]
    assert least == pytest.approx(0.20)


def test_missing_or_garbled_layout_fails(tmp_path):
    assert rule_checks.main([str(tmp_path / "absent.gds"), "top"]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    assert rule_checks.main([str(garbled), "top"]) == 1
    good = write_gds(tmp_path / "good.gds", tie(0, 0) + nplus(3, 0, 4, 1))
    assert rule_checks.main([str(good), "other_top"]) == 1


def test_netlist_must_hold_as_many_transistors_as_drawn_gates(tmp_path, capsys):
    gate = [(rule_checks.GATPOLY, 3.4, -0.2, 3.53, 1.2)]
    path = write_gds(tmp_path / "one.gds", tie(0, 0) + nplus(3, 0, 4, 1) + gate)
    netlist = tmp_path / "one.spice"
    netlist.write_text("* one device\nX0 d g s vss sg13_lv_nmos w=1u l=0.13u\nC0 d vss 1f\n")
    assert rule_checks.main([str(path), "top", "--netlist", str(netlist)]) == 0
    assert "1 gates in the layout" in capsys.readouterr().out
    netlist.write_text("* two devices\nX0 d g s vss sg13_lv_nmos w=1u l=0.13u\nX1 d g s vdd sg13_lv_pmos w=1u l=0.13u\n")
    assert rule_checks.main([str(path), "top", "--netlist", str(netlist)]) == 1
    assert rule_checks.main([str(path), "top", "--netlist", str(tmp_path / "absent.spice")]) == 1
