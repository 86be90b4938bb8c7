# ==============================================================================
# test_cap_range.py -- walk and judgement of the rail capacitor range
# ==============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import cap_range  # noqa: E402

ROWS = {
    "phase_margin_deg": {"name": "ldo_phase_margin", "min": 45, "unit": "deg"},
    "gain_margin_db": {"name": "ldo_gain_margin", "min": 10, "unit": "dB"},
    "undershoot_mv": {"name": "load_undershoot", "max": 150, "unit": "mV"},
}


def entry(point, **figures):
    creg, bench, corner, load = point
    return {"creg": creg, "bench": bench, "corner": corner, "load": load,
            "date": "2026-12-25", "cpu_s": 60.0, "figures": figures}


def passing(creg):
    record = {}
    for point in cap_range.points(creg, "lower"):
        if point[1] == "load":
            record[cap_range.key(point)] = entry(point, undershoot_mv=100.0)
        else:
            record[cap_range.key(point)] = entry(point, phase_margin_deg=60.0, gain_margin_db=20.0)
    return record


def test_points_cover_every_corner_and_load():
    points = cap_range.points("68p", "lower")
    assert len(points) == 9
    assert points[0] == ("68p", "load", "ff_hot", None)
    assert cap_range.points("150p", "upper")[0] == ("150p", "stab_ldo", "ff_hot", "0")


def test_verdict_of_missed_and_missing_figures():
    point = ("150p", "stab_ldo", "ff_hot", "0")
    assert cap_range.verdict(entry(point, phase_margin_deg=41.7, gain_margin_db=50.0), ROWS) == "missed"
    assert cap_range.verdict(entry(point, phase_margin_deg=50.0), ROWS) == "no value"
    assert cap_range.verdict(entry(point, phase_margin_deg=50.0, gain_margin_db=12.0), ROWS) == "met"
    stopped = dict(entry(point), stopped_s=700)
    assert cap_range.verdict(stopped, ROWS) == "stopped"


def test_walk_stops_each_side_at_its_first_failure():
    record = passing("68p")
    low = ("47p", "load", "ff_hot", None)
    high = ("150p", "stab_ldo", "ff_hot", "0")
    record[cap_range.key(low)] = entry(low, undershoot_mv=170.0)
    record[cap_range.key(high)] = entry(high, phase_margin_deg=41.7, gain_margin_db=50.0)
    sides = cap_range.walk(record, ROWS)
    assert sides["lower"]["met"] == ["68p"]
    assert sides["lower"]["failing"] == "47p"
    assert sides["lower"]["left"]["33p"] == "walk left at 47 pF"
    assert sides["upper"]["met"] == []
    assert sides["upper"]["failing"] == "150p"


def test_capacitance_text():
    assert cap_range.capacitance("68p") == "68 pF"
    assert cap_range.capacitance("1n") == "1 nF"
