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


def write_run(root, creg, bench, corner, load, **values):
    folder = root / cap_range.RUN / cap_range.name(creg, bench, corner, load) / "spec"
    folder.mkdir(parents=True)
    rows = {"phase_margin_deg": "ldo_phase_margin", "gain_margin_db": "ldo_gain_margin",
            "undershoot_mv": "load_undershoot"}
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{rows[k]},{corner},{v},x,schematic" for k, v in values.items()]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def fill(root, creg, override=None):
    for corner in cap_range.CORNERS:
        for bench, load in cap_range.POINTS:
            values = ({"undershoot_mv": 90.0} if bench == "load"
                      else {"phase_margin_deg": 60.0, "gain_margin_db": 20.0})
            values.update((override or {}).get((bench, corner, load), {}))
            write_run(root, creg, bench, corner, load, **values)


def test_verdict_of_missed_and_missing_figures():
    assert cap_range.verdict("stab_ldo", {"phase_margin_deg": 41.7, "gain_margin_db": 50.0}, ROWS) == "missed"
    assert cap_range.verdict("stab_ldo", {"phase_margin_deg": 50.0}, ROWS) == "no value"
    assert cap_range.verdict("stab_ldo", {"phase_margin_deg": 50.0, "gain_margin_db": 12.0}, ROWS) == "met"
    assert cap_range.verdict("load", {"undershoot_mv": 151.0}, ROWS) == "missed"


def test_walk_stops_each_side_at_its_first_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(cap_range, "ROOT", tmp_path)
    fill(tmp_path, "68p")
    fill(tmp_path, "47p", {("load", "ff_hot", None): {"undershoot_mv": 170.0}})
    fill(tmp_path, "150p", {("stab_ldo", "ff_hot", "0"): {"phase_margin_deg": 41.7}})
    record = cap_range.walk(3, False, ROWS)
    # 33 pF and 220 pF are not reached: each side stops at its first failure
    assert list(record) == ["68p", "47p", "150p"]
    assert record["47p"]["runs"]["47p/load_ff_hot"]["verdict"] == "missed"


def test_walk_is_limited_by_count(tmp_path, monkeypatch):
    monkeypatch.setattr(cap_range, "ROOT", tmp_path)
    fill(tmp_path, "68p")
    fill(tmp_path, "47p")
    fill(tmp_path, "150p")
    assert list(cap_range.walk(1, False, ROWS)) == ["68p", "150p"]


def test_a_run_without_values_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(cap_range, "ROOT", tmp_path)
    record = cap_range.walk(1, False, ROWS)
    assert record["68p"]["runs"]["68p/stab_ldo_tt_iload_0"]["verdict"] == "no value"
    assert list(record) == ["68p", "150p"]
