# ==============================================================================
# test_sequences.py -- grid, log reading and verdicts of the sequence record
# ==============================================================================
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import sequences  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_log(root, corner, case, text):
    folder = root / sequences.folder(corner, case).name / "spec" / "sequence" / "run"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def entry(corner, load, case, vce, ready):
    figures = {"vce_max_v": vce, "t_ready_us": ready, "vl_peak_v": 2.3, "vl_min_v": 0.0,
               "came_up": 1.0}
    return {"corner": corner, "case": dict(case, iload=load), **figures,
            "verdict": sequences.verdict(figures)}


def test_decades_known_answer():
    assert sequences.decades(0.1, 10.0, 2) == [0.1, 0.316, 1.0, 3.16, 10.0]
    assert sequences.decades(1.0, 1000.0, 1) == [1.0, 10.0, 100.0, 1000.0]


def test_grid_holds_the_named_widths_and_drops_their_neighbours():
    widths = sorted({case["width"] for case in sequences.cases() if case["kind"] == 1})
    assert widths == [0.0, 0.1, 0.3, 1.0, 3.16, 4.5, 5.0, 10.0]
    ramps = [case["ramp"] for case in sequences.cases() if case["kind"] == 2]
    assert ramps == [1.0, 3.16, 10.0, 31.6, 100.0, 316.0, 1000.0]
    # two widths a decade, four moments each, the single wake, seven ramps and six brown-outs
    assert len(sequences.cases()) == 7 * 4 + 1 + 7 + 6


def test_figures_are_read_from_the_run_log(tmp_path, monkeypatch):
    monkeypatch.setattr(sequences, "RUN", tmp_path)
    case = {"kind": 1, "width": 0.3, "moment": 40.0, "iload": "100u"}
    write_log(tmp_path, "tt", case,
              "sequence: something\nvce_max_v = 1.2884\nt_ready_us = 8.6233\n"
              "vl_peak_v = 2.3229\nvl_min_v = -0.0006\ncame_up = 1\n")
    figures = sequences.read("tt", case)
    assert figures == {"vce_max_v": 1.2884, "t_ready_us": 8.6233, "vl_peak_v": 2.3229,
                       "vl_min_v": -0.0006, "came_up": 1.0}
    assert sequences.verdict(figures) == "met"


def test_a_missing_or_garbled_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequences, "RUN", tmp_path)
    case = {"kind": 2, "ramp": 1.0, "iload": "0"}
    figures = sequences.read("ss_cold", case)
    assert all(math.isnan(value) for value in figures.values())
    assert sequences.verdict(figures) == "failed"
    write_log(tmp_path, "ss_cold", case, (CASES / "garbled.txt").read_text())
    assert sequences.verdict(sequences.read("ss_cold", case)) == "failed"


def test_a_figure_without_its_number_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequences, "RUN", tmp_path)
    case = {"kind": 3, "width": 10.0, "vlow": 0.0, "iload": "0"}
    write_log(tmp_path, "ff_hot", case,
              "vce_max_v = 0.9\nt_ready_us = \nvl_peak_v = 2.6\nvl_min_v = 0\ncame_up = 1\n")
    assert sequences.verdict(sequences.read("ff_hot", case)) == "failed"


@pytest.mark.parametrize("vce, ready, expected", [
    (1.4999, 19.99, "met"),
    (1.5001, 10.0, "missed (VCE)"),
    (1.2, 20.01, "missed (wake-up)"),
    (1.6, 21.0, "missed (VCE, wake-up)"),
])
def test_verdict_against_both_limits(vce, ready, expected):
    figures = {"vce_max_v": vce, "t_ready_us": ready, "vl_peak_v": 2.3, "vl_min_v": 0.0,
               "came_up": 1.0}
    assert sequences.verdict(figures) == expected


def test_a_case_that_did_not_come_up_is_missed():
    figures = {"vce_max_v": 1.0, "t_ready_us": 5.0, "vl_peak_v": 2.3, "vl_min_v": 0.0,
               "came_up": 0.0}
    assert sequences.verdict(figures) == "missed (did not come up)"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    single = {"kind": 1, "width": 0.0, "moment": sequences.SETTLED}
    pulse = {"kind": 1, "width": 5.0, "moment": sequences.SETTLED}
    results = [entry("tt", "0", single, 1.10, 18.0), entry("tt", "0", pulse, 1.30, 9.0)][::order]
    table = "\n".join(sequences.summary(results, ["tt"]))
    assert "1.300 (PD pulse 5 us, settled)" in table
    assert "18.00 (single wake)" in table
    assert "  0.000  " in table


def test_misses_are_listed_and_counted():
    pulse = {"kind": 1, "width": 1.0, "moment": 12.0}
    results = [entry("ss_cold", "0", pulse, 1.67, 17.1)]
    text = "\n".join(sequences.misses(results))
    assert "PD pulse 1 us, 12 us into a wake" in text and "missed (VCE)" in text
    assert "1.670" in text
    assert sequences.misses([entry("tt", "0", pulse, 1.0, 8.0)]) == ["Every case met both limits."]
