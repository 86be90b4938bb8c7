# ==============================================================================
# test_layout_rules.py -- tie distance and wide-line space on small layouts
# ==============================================================================
import math
import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import layout_rules  # noqa: E402

METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(path, shapes):
    library = gdstk.Library()
    cell = library.new_cell("top")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1, contact=True):
    shapes = [(layout_rules.ACTIV, (x0, y0, x1, y1)),
              (layout_rules.PSD, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]
    if contact:
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        shapes.append((layout_rules.CONT, (cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)))
    return shapes


def n_plus(x0, y0, x1, y1):
    return [(layout_rules.ACTIV, (x0, y0, x1, y1))]


def spacing(path, rule):
    _, _, results = layout_rules.measure(path)
    return {result[0]: result[5] for result in results}[rule]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_tie_distance_known_answer(tmp_path):
    path = write(tmp_path / "known.gds", n_plus(0, 0, 2, 1) + tie(12, 0, 13, 1))
    _, lu_b, _ = layout_rules.measure(path)
    assert lu_b == pytest.approx(12.0, abs=1e-6)


def test_tie_just_within_reach(tmp_path):
    path = write(tmp_path / "near.gds", n_plus(0, 0, 2, 1) + tie(19.5, 0, 20.5, 1))
    assert layout_rules.main([str(path)]) == 0


def test_tie_just_out_of_reach(tmp_path):
    path = write(tmp_path / "far.gds", n_plus(0, 0, 2, 1) + tie(20.5, 0, 21.5, 1))
    _, lu_b, _ = layout_rules.measure(path)
    assert lu_b == pytest.approx(20.5, abs=1e-6)
    assert layout_rules.main([str(path)]) == 1


def test_far_end_of_long_area_counts(tmp_path):
    # the near end is close, the far end is not
    path = write(tmp_path / "long.gds", n_plus(0, 0, 30, 1) + tie(-2, 0, -1, 1))
    _, lu_b, _ = layout_rules.measure(path)
    assert lu_b == pytest.approx(31.0, abs=0.01)


def test_tie_without_contact_is_no_tie(tmp_path):
    path = write(tmp_path / "bare.gds", n_plus(0, 0, 2, 1) + tie(3, 0, 4, 1, contact=False))
    _, lu_b, _ = layout_rules.measure(path)
    assert math.isinf(lu_b)


def test_n_plus_inside_nwell_is_exempt(tmp_path):
    shapes = n_plus(0, 0, 2, 1) + [(layout_rules.NWELL, (-1, -1, 3, 2))] + tie(40, 0, 41, 1)
    path = write(tmp_path / "well.gds", shapes)
    _, lu_b, _ = layout_rules.measure(path)
    assert lu_b is None


# ------------------------------------------------------------------------------
# Wide-line space
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, met", [(0.21, False), (0.23, True)])
def test_metal1_beside_wide_line(tmp_path, gap, met):
    shapes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.5 + gap, 5, 0.7 + gap))]
    path = write(tmp_path / "m1.gds", shapes)
    assert spacing(path, "M1.e") == pytest.approx(gap, abs=1e-6)
    assert (layout_rules.main([str(path)]) == 0) == met


def test_metal1_short_run_is_exempt(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.7, 0.9, 0.9))]
    path = write(tmp_path / "short.gds", shapes)
    assert math.isinf(spacing(path, "M1.e"))


def test_metal1_narrow_lines_are_exempt(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 0.2)), (METAL1, (0, 0.4, 5, 0.6))]
    path = write(tmp_path / "narrow.gds", shapes)
    assert spacing(path, "M1.e") is None


@pytest.mark.parametrize("gap, met", [(0.23, False), (0.25, True)])
def test_metal3_beside_wide_line(tmp_path, gap, met):
    shapes = [(METAL3, (0, 0, 0.6, 6)), (METAL3, (0.6 + gap, 0, 0.9 + gap, 6))]
    path = write(tmp_path / "m3.gds", shapes)
    assert spacing(path, "Mn.e") == pytest.approx(gap, abs=1e-6)
    assert (layout_rules.main([str(path)]) == 0) == met


@pytest.mark.parametrize("gap, met", [(0.55, False), (0.65, True)])
def test_metal1_beside_very_wide_line(tmp_path, gap, met):
    shapes = [(METAL1, (0, 0, 12, 12)), (METAL1, (12 + gap, 0, 12.5 + gap, 12))]
    path = write(tmp_path / "m1f.gds", shapes)
    assert spacing(path, "M1.f") == pytest.approx(gap, abs=1e-6)
    assert (layout_rules.main([str(path)]) == 0) == met


@pytest.mark.parametrize("gap, met", [(4.9, False), (5.1, True)])
def test_topmetal2_beside_wide_line(tmp_path, gap, met):
    shapes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (6 + gap, 0, 8 + gap, 60))]
    path = write(tmp_path / "tm2.gds", shapes)
    assert spacing(path, "TM2.bR") == pytest.approx(gap, abs=1e-6)
    assert (layout_rules.main([str(path)]) == 0) == met


def test_notch_in_one_shape_counts(tmp_path):
    # a U of Metal1: the two arms face each other across the notch
    shapes = [(METAL1, (0, 0, 3, 0.5)), (METAL1, (0, 0.5, 0.5, 3)), (METAL1, (0.7, 0.5, 1.2, 3))]
    path = write(tmp_path / "notch.gds", shapes)
    assert spacing(path, "M1.e") == pytest.approx(0.2, abs=1e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) != 0
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert layout_rules.main([str(path)]) != 0
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(path)


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    assert layout_rules.main([str(path)]) != 0
