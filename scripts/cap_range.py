#!/usr/bin/env python3
# ==============================================================================
# cap_range.py -- stable range of the rail capacitor
# ==============================================================================
"""usage: python3 scripts/cap_range.py [--simulate] [--steps N]

Walks the rail capacitor (the deck parameter creg of stab_ldo and load)
outward from the limits' 100 pF, at most N values a side, and runs every
corner and load of each value with signoff sim. A side stops at its first
value that misses a limit or gives no value. Without --simulate the runs of
the last walk are read again. doc/cap_range.rst is rewritten.
"""
import argparse
import csv
import json
import pathlib
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from crossings import grid, holds

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/huira.toml"
LIMITS = "signoff/huira.limits.toml"
DOC = ROOT / "doc" / "cap_range.rst"
RUN = "build/sim/cap_range"
WORKERS = 3

SIDES = {"lower": ["68p", "47p", "33p"], "upper": ["150p", "220p", "470p", "1n"]}
CORNERS = ["tt", "ss_cold", "ff_hot"]
POINTS = [("stab_ldo", "0"), ("stab_ldo", "100u"), ("load", None)]
FIGURES = {"stab_ldo": ["phase_margin_deg", "gain_margin_db"], "load": ["undershoot_mv"]}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def name(creg, bench, corner, load):
    return f"{creg}/{bench}_{corner}" + (f"_iload_{load}" if load else "")


def command(creg, bench, corner, load):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if load:
        words += ["--at", f"iload={load}"]
    return words + ["--at", f"creg={creg}", "-j", "1", "--out", f"{RUN}/{name(creg, bench, corner, load)}"]


def limits():
    """The row of the limits behind each printed figure."""
    rows = {}
    for spec in tomllib.loads((ROOT / LIMITS).read_text())["spec"]:
        bench, _, figure = spec["figure"].partition(".")
        if figure in FIGURES.get(bench, []):
            rows[figure] = spec
    missing = [f for names in FIGURES.values() for f in names if f not in rows]
    if missing:
        raise SystemExit(f"cap_range: no row of the limits for {', '.join(missing)}")
    return rows


def figures(creg, bench, corner, load, rows):
    """The figures of one run from the values.csv that signoff leaves."""
    path = ROOT / RUN / name(creg, bench, corner, load) / "spec" / "values.csv"
    by_row = {rows[figure]["name"]: figure for figure in FIGURES[bench]}
    found = {}
    if path.exists():
        with path.open() as handle:
            for line in csv.DictReader(handle):
                if line["row"] in by_row and line["value"]:
                    found[by_row[line["row"]]] = float(line["value"])
    return found


def verdict(bench, found, rows):
    """met, missed or no value for one run."""
    if any(not holds(rows[f], found[f]) for f in FIGURES[bench] if f in found):
        return "missed"
    if any(f not in found for f in FIGURES[bench]):
        return "no value"
    return "met"


def run_value(creg):
    jobs = [(creg, bench, corner, load) for corner in CORNERS for bench, load in POINTS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda job: subprocess.run(command(*job), cwd=ROOT, capture_output=True), jobs))


# ------------------------------------------------------------------------------
# Walk
# ------------------------------------------------------------------------------

def walk(steps, simulate, rows):
    """Each side's values in order, with the verdict of every run, up to its first failure."""
    record = {}
    for side, values in SIDES.items():
        for creg in values[:steps]:
            if simulate:
                run_value(creg)
            runs = {}
            for corner in CORNERS:
                for bench, load in POINTS:
                    found = figures(creg, bench, corner, load, rows)
                    runs[name(creg, bench, corner, load)] = {
                        "found": found, "verdict": verdict(bench, found, rows)}
            record[creg] = {"side": side, "runs": runs}
            if any(entry["verdict"] != "met" for entry in runs.values()):
                break
    return record


def cell(entry, figure, digits=1):
    value = entry["found"].get(figure)
    return "no value" if value is None else f"{value:.{digits}f}"


def document(record, steps):
    body = []
    for creg, value in record.items():
        for corner in CORNERS:
            no_load = value["runs"][name(creg, "stab_ldo", corner, "0")]
            loaded = value["runs"][name(creg, "stab_ldo", corner, "100u")]
            step = value["runs"][name(creg, "load", corner, None)]
            verdicts = {no_load["verdict"], loaded["verdict"], step["verdict"]}
            body.append([creg.replace("p", " pF").replace("n", " nF"), corner,
                         cell(no_load, "phase_margin_deg"), cell(no_load, "gain_margin_db"),
                         cell(loaded, "phase_margin_deg"), cell(loaded, "gain_margin_db"),
                         cell(step, "undershoot_mv"),
                         "met" if verdicts == {"met"} else ", ".join(sorted(verdicts - {"met"}))])
    passing = [c for c, v in record.items() if all(e["verdict"] == "met" for e in v["runs"].values())]
    low = min(passing + ["100p"], key=lambda c: float(c[:-1]) * (1e3 if c.endswith("n") else 1))
    high = max(passing + ["100p"], key=lambda c: float(c[:-1]) * (1e3 if c.endswith("n") else 1))
    table = grid(["C rail", "corner", "PM 0 (deg)", "GM 0 (dB)", "PM 100u (deg)", "GM 100u (dB)",
                  "undershoot (mV)", "result"], body)
    text = [
        "..",
        f"   Generated by scripts/cap_range.py (make cap-range, --steps {steps}); do not edit.",
        "",
        "==========================",
        "huira rail capacitor range",
        "==========================",
        "",
        "1. Stable range",
        "===============",
        "",
        "The LDO is compensated for the 100 pF on VREG that every limit assumes. Over",
        f"the values run below it meets its phase margin (at least 45 deg), gain margin",
        f"(at least 10 dB) and load step undershoot (at most 150 mV) at every corner",
        f"and both loads from {low[:-1]} {'nF' if low.endswith('n') else 'pF'} to "
        f"{high[:-1]} {'nF' if high.endswith('n') else 'pF'}. 100 pF itself is judged at",
        "every corner and load by the whole sign-off run (huira README, section 2).",
        "A value that misses a limit is marked in the result column of section 3.",
        "",
        "2. Runs",
        "=======",
        "",
        "scripts/cap_range.py walks each side outward from 100 pF, at most",
        f"{steps} value{'s' if steps > 1 else ''} a side, and stops a side at its first value that misses a",
        "limit or gives no value. Each value runs stab_ldo with no load and with",
        "100 uA and the load testbench at tt, ss_cold and ff_hot, each as its own",
        "``signoff sim`` with the Brokaw core extracted and the other blocks",
        "schematic, for example::",
        "",
        "   " + " ".join(command("150p", "stab_ldo", "ff_hot", "0")),
        "",
        "3. Results",
        "==========",
        "",
        "The margins (PM, GM) with no load (0) and with 100 uA (100u) and the",
        "undershoot of every run are listed below.",
        "",
        *table,
        "",
    ]
    DOC.write_text("\n".join(text))
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulate", action="store_true")
    parser.add_argument("--steps", type=int, default=1, help="values a side, outward from 100 pF")
    args = parser.parse_args(argv)

    rows = limits()
    record = walk(args.steps, args.simulate, rows)
    (ROOT / RUN).mkdir(parents=True, exist_ok=True)
    (ROOT / RUN / "record.json").write_text(json.dumps(record, indent=1))
    low, high = document(record, args.steps)
    print(f"cap_range: met from {low} to {high}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
