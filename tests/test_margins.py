# Layout rule margins
import importlib.util
from pathlib import Path

import pytest

klayout = pytest.importorskip("klayout.db")

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "margins.py"
spec = importlib.util.spec_from_file_location("margins", SCRIPT)
margins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margins)

LAYERS = margins.kit_layers()


def write_gds(path, shapes):
    """shapes: (layer name, x1, y1, x2, y2) in um, all in one top cell."""
    layout = klayout.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[f"{name}.drawing"])
        top.shapes(index).insert(klayout.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(name, x1, y1, x2, y2) for name in ("Activ", "pSD", "Cont", "Metal1")]


def figures(path):
    return dict(margins.measure(path))


def test_tie_reach_of_one_n_area(tmp_path):
    path = write_gds(tmp_path / "a.gds", [("Activ", 0, 0, 1, 1), *tie(16, 0, 17, 1)])
    found = figures(path)
    assert found["lu_b_distance_um"] == pytest.approx(16.0, abs=0.002)
    assert found["lu_b_margin_um"] == pytest.approx(4.0, abs=0.002)


@pytest.mark.parametrize("order", [0, 1])
def test_tie_reach_takes_the_farthest_area_in_either_order(tmp_path, order):
    near, far = ("Activ", 10, 0, 11, 1), ("Activ", -18, 0, -17, 1)
    areas = [near, far] if order == 0 else [far, near]
    path = write_gds(tmp_path / "b.gds", [*areas, *tie(0, 0, 1, 1)])
    assert figures(path)["lu_b_distance_um"] == pytest.approx(18.0, abs=0.002)


def test_tie_reach_ignores_n_areas_in_a_well(tmp_path):
    path = write_gds(tmp_path / "c.gds", [
        ("Activ", 5, 0, 6, 1), ("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2), *tie(0, 0, 1, 1)])
    assert figures(path)["lu_b_distance_um"] == pytest.approx(5.0, abs=0.002)


def test_tie_reach_past_the_rule_is_a_negative_margin(tmp_path):
    path = write_gds(tmp_path / "d.gds", [("Activ", 0, 0, 1, 1), *tie(25, 0, 26, 1)])
    assert figures(path)["lu_b_margin_um"] == pytest.approx(-5.0, abs=0.002)


def test_tie_without_contact_is_no_tie(tmp_path):
    path = write_gds(tmp_path / "e.gds", [("Activ", 0, 0, 1, 1), ("Activ", 3, 0, 4, 1), ("pSD", 3, 0, 4, 1)])
    with pytest.raises(margins.MarginError, match="no substrate tie"):
        margins.measure(path)


@pytest.mark.parametrize("order", [0, 1])
def test_wide_line_takes_the_nearest_neighbour_in_either_order(tmp_path, order):
    wide = ("Metal2", 0, 0, 0.5, 5)
    near = ("Metal2", 0.8, 0, 1.0, 5)
    far = ("Metal2", -0.65, 0, -0.45, 5)
    lines = [wide, near, far] if order == 0 else [far, near, wide]
    found = figures(write_gds(tmp_path / "f.gds", lines))
    assert found["metal2_space_um"] == pytest.approx(0.30)
    assert found["metal2_rule_um"] == pytest.approx(0.24)
    assert found["metal2_margin_um"] == pytest.approx(0.06)


def test_line_at_the_width_limit_is_not_wide(tmp_path):
    found = figures(write_gds(tmp_path / "g.gds", [("Metal2", 0, 0, 0.39, 5), ("Metal2", 0.64, 0, 0.84, 5)]))
    assert "metal2_margin_um" not in found


def test_short_run_is_not_judged(tmp_path):
    found = figures(write_gds(tmp_path / "h.gds", [("Metal3", 0, 0, 1, 5), ("Metal3", 1.25, 0, 1.45, 0.9)]))
    assert "metal3_margin_um" not in found


def test_metal1_has_its_own_width_and_space(tmp_path):
    found = figures(write_gds(tmp_path / "i.gds", [("Metal1", 0, 0, 0.31, 5), ("Metal1", 0.56, 0, 0.76, 5)]))
    assert found["metal1_rule_um"] == pytest.approx(0.22)
    assert found["metal1_margin_um"] == pytest.approx(0.03)


def test_very_wide_plate_takes_the_larger_space(tmp_path):
    found = figures(write_gds(tmp_path / "j.gds", [("Metal4", 0, 0, 11, 11), ("Metal4", 11.7, 0, 12.0, 11)]))
    assert found["metal4_rule_um"] == pytest.approx(0.6)
    assert found["metal4_margin_um"] == pytest.approx(0.1)


def test_topmetal2_wide_line(tmp_path):
    found = figures(write_gds(tmp_path / "k.gds", [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 11.5, 0, 13.5, 60)]))
    assert found["topmetal2_space_um"] == pytest.approx(5.5)
    assert found["topmetal2_margin_um"] == pytest.approx(0.5)
    assert found["wide_line_margin_um"] == pytest.approx(0.5)


def test_missing_file_fails(tmp_path, capsys):
    assert margins.main([str(tmp_path / "none.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"not a layout\n", b"\x00\x06\x00\x02" + b"\xff" * 40])
def test_garbled_file_fails(tmp_path, capsys, content):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    assert margins.main([str(path)]) == 1
    assert "margins:" in capsys.readouterr().err
