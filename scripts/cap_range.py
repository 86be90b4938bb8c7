#!/usr/bin/env python3
# ==============================================================================
# cap_range.py -- stable range of the rail capacitor
# ==============================================================================
import argparse
import csv
import datetime
import json
import os
import pathlib
import shlex
import signal
import subprocess
import sys
import threading
import time
import tomllib

from crossings import grid, holds as within

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/huira.toml"
LIMITS = "signoff/huira.limits.toml"
DOC = ROOT / "doc" / "cap_range.rst"
RUN = "build/sim/cap_range"
SOURCE = "extracted core, signoff sim"

NOMINAL = "100p"
SIDES = {
    "lower": ["68p", "47p", "33p"],
    "upper": ["150p", "220p", "470p", "1n"],
}
CORNERS = ["tt", "ss_cold", "ff_hot"]
LOADS = ["0", "100u"]
FIGURES = {
    "stab_ldo": ["phase_margin_deg", "gain_margin_db"],
    "load": ["undershoot_mv"],
}
WORDS = {
    "phase_margin_deg": "phase margin",
    "gain_margin_db": "gain margin",
    "undershoot_mv": "undershoot",
}

WORKERS = 2
BUDGET_MINUTES = 30
# A point takes one to three minutes. At 47 pF, tt and no load, the second
# solver setting of benches/settled.py ran for over eleven minutes without a
# result, so a point is stopped at this limit and recorded as such.
POINT_MINUTES = 10
# CPU time charged to a point still running when the budget is checked
GUESS_SECONDS = 90

# Each capacitance runs its weakest point at 100 pF first, so a failing value
# costs one or two runs: the ff_hot undershoot below 100 pF, the ff_hot
# no-load phase margin above it.
WORST_FIRST = ["ff_hot", "tt", "ss_cold"]


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def points(creg, side):
    steps = [(creg, "load", corner, None) for corner in WORST_FIRST]
    loops = [(creg, "stab_ldo", corner, load) for load in LOADS for corner in WORST_FIRST]
    return steps + loops if side == "lower" else loops + steps


def key(point):
    creg, bench, corner, load = point
    name = f"{bench}_{corner}" if load is None else f"{bench}_{corner}_iload_{load}"
    return f"{creg}/{name}"


def command(point, run):
    creg, bench, corner, load = point
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if load is not None:
        words += ["--at", f"iload={load}"]
    words += ["--at", f"creg={creg}", "-j", "1", "--out", f"{run}/{key(point)}"]
    return words


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def capacitance(text):
    value = farads(text)
    return f"{value * 1e9:g} nF" if value >= 1e-9 else f"{value * 1e12:g} pF"


# ------------------------------------------------------------------------------
# Limits and judgement
# ------------------------------------------------------------------------------

def limits():
    """Rows of the limits for each printed figure, keyed by figure."""
    table = {}
    for spec in tomllib.loads((ROOT / LIMITS).read_text())["spec"]:
        bench, _, figure = spec["figure"].partition(".")
        if figure in FIGURES.get(bench, []):
            table[figure] = spec
    missing = [f for names in FIGURES.values() for f in names if f not in table]
    if missing:
        raise SystemExit(f"cap_range: no row of the limits for {', '.join(missing)}")
    return table


def holds(spec, value):
    return value is not None and within(spec, value)


def verdict(entry, rows):
    """met, missed, no value or stopped for one finished point."""
    if "stopped_s" in entry:
        return "stopped"
    values = [entry["figures"].get(name) for name in FIGURES[entry["bench"]]]
    if any(value is not None and not holds(rows[name], value)
           for name, value in zip(FIGURES[entry["bench"]], values)):
        return "missed"
    if any(value is None for value in values):
        return "no value"
    return "met"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_values(folder, rows):
    """Figures of one run from the values.csv that signoff leaves."""
    path = folder / "spec" / "values.csv"
    by_row = {spec["name"]: figure for figure, spec in rows.items()}
    figures = {}
    if path.exists():
        with path.open() as handle:
            for line in csv.DictReader(handle):
                figure = by_row.get(line["row"])
                if figure and line["value"]:
                    figures[figure] = float(line["value"])
    return figures


def descendants(root):
    """Process ids below root, children before their own children."""
    children = {}
    for stat in pathlib.Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rpartition(")")[2].split()
        except OSError:
            continue
        children.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    found, queue = [], [root]
    while queue:
        pid = queue.pop(0)
        for child in children.get(pid, []):
            found.append(child)
            queue.append(child)
    return found


def cpu_seconds(pid):
    """CPU time of a live process and of the children it has waited for."""
    try:
        fields = pathlib.Path(f"/proc/{pid}/stat").read_text().rpartition(")")[2].split()
    except OSError:
        return 0.0
    return sum(int(value) for value in fields[11:15]) / os.sysconf("SC_CLK_TCK")


def stop(process):
    """Terminate a run and its simulators, returning their CPU time so far.

    signoff starts each command bench in a session of its own, so the
    simulators are found by their parents and terminated one by one.
    """
    below = descendants(process.pid)
    spent = sum(cpu_seconds(pid) for pid in below)
    for pid in [process.pid] + below:
        try:
            os.kill(pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
    return spent


def simulate(point, run, rows, limit_s):
    words = command(point, run)
    folder = ROOT / run / key(point)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = datetime.datetime.now()
    stopped, orphans = None, 0.0
    # the log sits beside the folder, which signoff empties when it starts
    log_path = folder.parent / (folder.name + ".log")
    with log_path.open("w") as log:
        process = subprocess.Popen(words, cwd=ROOT, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, with ngspice's, while the
        # other worker's run goes on
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            elapsed = (datetime.datetime.now() - started).total_seconds()
            if stopped is None and elapsed > limit_s:
                stopped = round(elapsed)
                orphans = stop(process)
            time.sleep(2)
        process.returncode = os.waitstatus_to_exitcode(status)
    creg, bench, corner, load = point
    entry = {
        "creg": creg, "bench": bench, "corner": corner, "load": load,
        "command": shlex.join(words),
        "date": started.date().isoformat(),
        "cpu_s": round(usage.ru_utime + usage.ru_stime + orphans, 1),
        "returncode": process.returncode,
        "figures": read_values(folder, rows) if stopped is None else {},
    }
    if stopped is not None:
        entry["stopped_s"] = stopped
    return entry


def source_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes to cells or benches" if changed else "")


class Sweep:
    """Hands out points to the workers, walking each side outward."""

    def __init__(self, record, rows, run, budget_s, limit_s):
        self.record = record
        self.rows = rows
        self.run = run
        self.budget_s = budget_s
        self.limit_s = limit_s
        self.spent_s = 0.0
        self.running = {side: 0 for side in SIDES}
        self.running["nominal"] = 0
        self.level = {side: 0 for side in SIDES}
        self.closed = set()
        self.pending = {side: self.queue(side) for side in SIDES}
        self.pending["nominal"] = [p for p in points(NOMINAL, "upper") if key(p) not in record]
        self.condition = threading.Condition()

    def queue(self, side):
        while self.level[side] < len(SIDES[side]):
            creg = SIDES[side][self.level[side]]
            todo = []
            for point in points(creg, side):
                entry = self.record.get(key(point))
                if entry is None:
                    todo.append(point)
                elif verdict(entry, self.rows) != "met":
                    self.closed.add(side)
                    return []
            if todo:
                return todo
            self.level[side] += 1
        self.closed.add(side)
        return []

    def take(self):
        with self.condition:
            while True:
                busy = sum(self.running.values())
                if self.spent_s + GUESS_SECONDS * busy >= self.budget_s:
                    return None, None
                ready = [side for side in SIDES if side not in self.closed and self.pending[side]]
                ready.sort(key=lambda side: self.running[side])
                if not ready and self.pending["nominal"]:
                    ready = ["nominal"]
                if ready:
                    side = ready[0]
                    self.running[side] += 1
                    return side, self.pending[side].pop(0)
                if busy == 0:
                    return None, None
                self.condition.wait()

    def finish(self, side, point, entry, path):
        with self.condition:
            self.running[side] -= 1
            self.spent_s += entry["cpu_s"]
            self.record[key(point)] = entry
            path.write_text(json.dumps(self.record, indent=1, sort_keys=True) + "\n")
            if side in SIDES and side not in self.closed:
                if verdict(entry, self.rows) != "met":
                    self.closed.add(side)
                    self.pending[side] = []
                elif not self.pending[side] and self.running[side] == 0:
                    self.level[side] += 1
                    self.pending[side] = self.queue(side)
            self.condition.notify_all()

    def work(self, path):
        while True:
            side, point = self.take()
            if point is None:
                return
            entry = simulate(point, self.run, self.rows, self.limit_s)
            entry["sources"] = self.state
            print(f"cap_range: {key(point)} {verdict(entry, self.rows)}, "
                  f"{entry['cpu_s']:.0f} s CPU, {entry['figures']}", flush=True)
            self.finish(side, point, entry, path)

    def start(self, path):
        self.state = source_state()
        workers = [threading.Thread(target=self.work, args=(path,)) for _ in range(WORKERS)]
        for worker in workers:
            worker.start()
        for worker in workers:
            worker.join()


# ------------------------------------------------------------------------------
# Walk of the record
# ------------------------------------------------------------------------------

def capacitor_state(creg, record, rows):
    """met, failed or incomplete, with the points that decide it."""
    entries = [record.get(key(point)) for point in points(creg, "upper")]
    finished = [entry for entry in entries if entry is not None]
    failed = [entry for entry in finished if verdict(entry, rows) != "met"]
    if failed:
        return "failed", failed
    return ("met" if len(finished) == len(entries) else "incomplete"), []


def walk(record, rows):
    """For each side: the capacitances met in a row, the first one that is
    not and its points that decide it, and why each later one was left."""
    sides = {}
    for side, values in SIDES.items():
        met, failing, failures, stopped, left = [], None, [], None, {}
        for creg in values:
            if failing:
                left[creg] = f"walk left at {capacitance(failing)}"
                continue
            if stopped:
                left[creg] = "CPU budget"
                continue
            state, bad = capacitor_state(creg, record, rows)
            if state == "met":
                met.append(creg)
            elif state == "failed":
                failing, failures = creg, bad
                left[creg] = "capacitance already failed"
            else:
                stopped = creg
                left[creg] = "CPU budget"
        sides[side] = {"met": met, "failing": failing, "failures": failures,
                       "stopped": stopped, "left": left}
    return sides


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def limit_text(spec):
    if "min" in spec:
        return f"at least {spec['min']:g} {spec['unit']}"
    return f"at most {spec['max']:g} {spec['unit']}"


def load_text(load):
    return "no load" if farads(load) == 0 else f"{farads(load) * 1e6:g} uA"


def where_text(entry):
    if entry["load"] is None:
        return entry["corner"]
    return f"{entry['corner']} with {load_text(entry['load'])}"


def failure_text(entry, rows):
    if "stopped_s" in entry:
        return (f"its run at {where_text(entry)} was stopped after "
                f"{entry['stopped_s'] / 60:.0f} minutes without a result")
    names = FIGURES[entry["bench"]]
    values = entry["figures"]
    parts = [f"a {WORDS[name]} of {values[name]:.1f} {rows[name]['unit']}"
             for name in names if values.get(name) is not None and not holds(rows[name], values[name])]
    missing = [WORDS[name] for name in names if values.get(name) is None]
    if missing:
        parts.append(f"no {' and no '.join(missing)}")
    return f"it gives {' and '.join(parts)} at {where_text(entry)}"


def cell(entry, name, rows):
    if entry is None:
        return "–"
    value = entry["figures"].get(name)
    if value is None:
        return "stopped" if "stopped_s" in entry else "no value"
    return f"{value:.1f}" if holds(rows[name], value) else f"**{value:.1f}**"


def result_rows(record, rows, sides):
    reasons = {creg: reason for side in sides.values() for creg, reason in side["left"].items()}
    ordered = sorted({NOMINAL, *[c for values in SIDES.values() for c in values]}, key=farads)
    body = []
    for creg in ordered:
        for corner in CORNERS:
            entries = {(bench, load): record.get(key((creg, bench, corner, load)))
                       for bench, load in [("load", None)] + [("stab_ldo", load) for load in LOADS]}
            loops = [cell(entries[("stab_ldo", load)], name, rows)
                     for load in LOADS for name in FIGURES["stab_ldo"]]
            step = cell(entries[("load", None)], "undershoot_mv", rows)
            finished = [entry for entry in entries.values() if entry is not None]
            verdicts = {verdict(entry, rows) for entry in finished}
            bad = [name for name in ("missed", "no value", "stopped") if name in verdicts]
            if bad:
                result = bad[0]
            elif len(finished) == len(entries):
                result = "met"
            else:
                reason = "not run here" if creg == NOMINAL else f"not run ({reasons.get(creg, 'CPU budget')})"
                result = reason if not finished else f"met where run, rest {reason}"
            body.append([capacitance(creg), corner, *loops, step, result, SOURCE])
    return body


def dates(record):
    days = sorted(entry["date"] for entry in record.values())
    return days[0] if days[0] == days[-1] else f"{days[0]} to {days[-1]}"


def range_sentences(sides, record, rows):
    lower = sides["lower"]["met"][-1] if sides["lower"]["met"] else NOMINAL
    upper = sides["upper"]["met"][-1] if sides["upper"]["met"] else NOMINAL
    lines = [f"The LDO meets the three limits at every corner and both loads for a rail "
             f"capacitance from {capacitance(lower)} to {capacitance(upper)}."]
    for side, word in (("lower", "Below"), ("upper", "Above")):
        state = sides[side]
        edge = capacitance(state["met"][-1] if state["met"] else NOMINAL)
        if state["failing"]:
            failing = capacitance(state["failing"])
            texts = " and ".join(failure_text(entry, rows) for entry in state["failures"])
            if all("stopped_s" in entry for entry in state["failures"]):
                lines.append(f"{word} {edge}, {failing} met every limit where it was measured, "
                             f"but {texts}, so it is left out of the range.")
            else:
                lines.append(f"{word} {edge}, {failing} is out of the range because {texts}.")
        elif state["stopped"]:
            lines.append(f"{word} {edge}, the runs of {capacitance(state['stopped'])} did not "
                         f"finish within the CPU budget, so no bound was reached.")
        else:
            lines.append(f"{word} {capacitance(NOMINAL)} no value failed, and {edge} is the "
                         f"last one tried.")
    run = sum(record.get(key(point)) is not None for point in points(NOMINAL, "upper"))
    if run < len(points(NOMINAL, "upper")):
        lines.append(f"At {capacitance(NOMINAL)}, {run} of the {len(points(NOMINAL, 'upper'))} "
                     f"points were run here. That value is the limits' own condition, which the "
                     f"whole sign-off run judges at every corner and both loads (huira README, "
                     f"section 2).")
    return lines


def wrap(text, width=79):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])


def document(record, rows, run):
    sides = walk(record, rows)
    cpu_minutes = sum(entry["cpu_s"] for entry in record.values()) / 60
    sources = sorted({entry.get("sources", "unknown") for entry in record.values()})
    pm, gm, undershoot = rows["phase_margin_deg"], rows["gain_margin_db"], rows["undershoot_mv"]
    loop = shlex.join(command((SIDES["upper"][0], "stab_ldo", "ff_hot", "0"), run))
    step = shlex.join(command((SIDES["lower"][0], "load", "ff_hot", None), run))

    title = "huira rail capacitor range"
    lines = ["=" * len(title), title, "=" * len(title), "",
             ".. Generated by scripts/cap_range.py with ``make cap-range``. Edit the script, not this file.",
             "",
             "1. Stable range", "===============", ""]
    lines += wrap("The output LDO regulates VREG to VBG and is compensated by a capacitor "
                  "and series resistor from the pass gate to the rail, sized for 100 pF "
                  "on VREG. The rail capacitance sets the output pole of the loop and, "
                  "together with the loop's response, how far a load step pulls the rail "
                  "down.")
    lines.append("")
    lines += wrap(" ".join(range_sentences(sides, record, rows)))
    lines += ["", "2. Runs", "=======", ""]
    lines += wrap("This document is generated by scripts/cap_range.py, which ``make "
                  "cap-range`` runs. Every figure below comes from ``signoff sim`` at the "
                  "corner named in its row, with the Brokaw core extracted from its drawn "
                  "layout and the other blocks from their schematics (signoff's values.csv "
                  "labels them schematic). Each point is one run of one testbench at one "
                  "corner, one load and one capacitance, as in the two examples below.")
    lines += ["", "::", "", f"   {loop}", f"   {step}", ""]
    lines += wrap(f"The rail capacitor is the deck parameter creg of the stab_ldo and load "
                  f"testbenches. The runs were made on {dates(record)} on the sources of "
                  f"commit {', '.join(sources)} and took {cpu_minutes:.1f} minutes of CPU "
                  f"time, at most two at a time. Each side was walked outward from "
                  f"{capacitance(NOMINAL)} and left at its first value that did not meet "
                  f"every limit at every corner. A point that runs too long is stopped and "
                  f"recorded without figures, and no new point is started once the CPU "
                  f"budget is spent.")
    lines += ["", "3. Results", "==========", ""]
    lines += wrap(f"The margins and the undershoot of every point are listed below. The "
                  f"limits are a phase margin of {limit_text(pm)} and a gain margin of "
                  f"{limit_text(gm)} with no load (0) and with 100 uA (100u), and an "
                  f"undershoot of {limit_text(undershoot)} for the 10 to 100 uA step with "
                  f"5 us edges. Values that miss a limit are in bold, and a dash marks a "
                  f"point that was not run.")
    lines.append("")
    header = ["C rail", "corner", "PM 0 (deg)", "GM 0 (dB)", "PM 100u (deg)",
              "GM 100u (dB)", "undershoot (mV)", "result", "source"]
    lines += grid(header, result_rows(record, rows, sides))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Stable range of the rail capacitor.")
    parser.add_argument("--simulate", action="store_true",
                        help="run the points missing from the record before writing the table")
    parser.add_argument("--rerun", action="store_true", help="forget the record first")
    parser.add_argument("--budget", type=float, default=BUDGET_MINUTES,
                        help="CPU minutes that the new runs may take")
    parser.add_argument("--point-minutes", type=float, default=POINT_MINUTES,
                        help="wall time after which a point is stopped")
    parser.add_argument("--run", default=RUN, help="folder of the runs and their record")
    args = parser.parse_args(argv)

    rows = limits()
    path = ROOT / args.run / "record.json"
    record = {}
    if path.exists() and not args.rerun:
        record = json.loads(path.read_text())
    if args.simulate:
        path.parent.mkdir(parents=True, exist_ok=True)
        Sweep(record, rows, args.run, args.budget * 60, args.point_minutes * 60).start(path)
    if not record:
        raise SystemExit(f"cap_range: no runs in {path}")

    DOC.write_text(document(record, rows, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
