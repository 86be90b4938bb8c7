#!/usr/bin/env python3
"""Run a small-signal or DC testbench from the settled state of a power-up.

usage: python3 benches/settled.py benches/NAME.sp

signoff runs this as a command bench, once for each corner and load, with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The testbench deck is
run twice in SIGNOFF_DIR:

1. settle.sp: the deck's circuit with its supply ramp and PD held low, as a
   transient of SETTLE_US, written out at its last time point;
2. loopN.sp: the same circuit with every node of that last point as a
   .nodeset, followed by the deck's own .control block (its operating point
   and checks, then its DC, AC or temperature sweeps and transient). Up to
   four solver settings are tried (SOLVERS, without KLU for a deck with a
   noise analysis); the first clean run is printed.

Newton then starts from the settled working point, so the analyses do not
depend on a guessed operating point. The script prints
what the second run prints, and exits non-zero if either run reports an
error, or if ngspice fell back to a transient operating point, whose AC
loop gain was found to be wrong (see the design failures, section 4.9).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

SETTLE_US = 60
# lines that void a run: errors, aborted analyses, unknown nodes of a nodeset,
# and the transient operating point, whose AC loop gain was found wrong
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|Nodeset on non-existent|"
                   r"Transient op started")
# Newton from the settled point still met near-singular pivots in the rhigh
# models at some corners; each setting is tried in turn, in this order, and
# the first run free of the lines above is the one printed
SOLVERS = ["klu pivrel=1e-2", "pivrel=1e-2", "klu", "pivrel=1e-3"]
# ngspice has no noise analysis with KLU
NOISE = re.compile(r"^\s*noise\s", re.M | re.I)
STANDARD = {"HEADER", "NETLIST", "DIR", "SEED", "CORNER", "PROCESS", "VDD",
            "TEMP", "RES", "CAP", "HBT"}


def solvers(control):
    """The solver settings to try for a control block, in order."""
    if NOISE.search(control):
        return [options for options in SOLVERS if "klu" not in options]
    return list(SOLVERS)


def fail(message):
    print(f"settled: error, {message}")
    sys.exit(1)


def split_deck(text, root):
    """Return the circuit lines (title dropped) and the rest from .control on."""
    text = text.replace("$ROOT", str(root))
    lines = text.splitlines()[1:]
    for index, line in enumerate(lines):
        if line.strip().lower().startswith(".control"):
            return "\n".join(lines[:index]), "\n".join(lines[index:])
    fail("the deck has no .control block")


def bench_params(environ):
    """The .param lines of the bench's own parameters (SIGNOFF_<NAME>)."""
    lines = []
    for key, value in sorted(environ.items()):
        if key.startswith("SIGNOFF_") and key[8:] not in STANDARD and value:
            lines.append(f".param {key[8:].lower()}={value}")
    return "\n".join(lines)


def read_last_point(raw_path):
    """Node voltages at the last point of an ASCII rawfile."""
    text = Path(raw_path).read_text()
    head, _, values = text.partition("Values:")
    if not values:
        fail(f"{raw_path} has no values")
    match = re.search(r"No\. Variables:\s*(\d+)", head)
    if not match:
        fail(f"{raw_path} has no variable count")
    count = int(match.group(1))
    names = []
    in_vars = False
    for line in head.splitlines():
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if in_vars and line.strip():
            fields = line.split()
            names.append((fields[1], fields[2]))
    if len(names) != count:
        fail(f"{raw_path}: {len(names)} variables read, {count} announced")
    numbers = values.split()
    points = []
    position = 0
    while position < len(numbers):
        position += 1  # point index
        points.append([float(v) for v in numbers[position:position + count]])
        position += count
    if not points or len(points[-1]) != count:
        fail(f"{raw_path}: the last point is incomplete")
    last = points[-1]
    voltages = {}
    for (name, kind), value in zip(names, last):
        if kind != "voltage" or "#" in name:
            continue
        match = re.fullmatch(r"v\((.+)\)", name)
        voltages[match.group(1) if match else name] = value
    return voltages


def nodeset_lines(voltages, fixed):
    """A .nodeset card for each node that no source drives, with its anchor.

    ngspice drops a nodeset on a node that only OSDI devices (the kit's PSP,
    VBIC and r3_cmc models) touch, with the warning 'Nodeset on non-existent
    node'. Each node therefore gets its own card and a 1e-21 F capacitor to
    ground, which makes the node known to the nodeset parser and adds 6 pS at
    1 GHz, nothing that the analyses see.
    """
    cards = []
    names = [name for name in sorted(voltages) if name not in fixed and name != "0"]
    for index, name in enumerate(names):
        cards.append(f"Cns{index} {name} 0 1e-21")
        cards.append(f".nodeset v({name})={voltages[name]:.6g}")
    return "\n".join(cards)


def source_nodes(circuit):
    """Nodes tied to an ideal source in the bench (left without a nodeset)."""
    nodes = set()
    for line in circuit.splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "v":
            nodes.update(f.lower() for f in fields[1:3])
    return nodes


def run(deck_path, log_path):
    """Run ngspice on a deck; return (stdout, None), or (stdout, the first bad line)."""
    result = subprocess.run(["ngspice", "-b", str(deck_path)],
                            capture_output=True, text=True,
                            cwd=deck_path.parent, timeout=1800)
    output = result.stdout + result.stderr
    log_path.write_text(output)
    if result.returncode != 0:
        return result.stdout, f"ngspice exited with {result.returncode}, see {log_path}"
    for line in output.splitlines():
        if ERROR.search(line):
            return result.stdout, f"'{line.strip()}' in {log_path}"
    return result.stdout, None


def main(argv):
    if len(argv) != 2:
        fail("usage: settled.py DECK")
    root = Path.cwd()
    deck = Path(argv[1])
    if not deck.is_file():
        fail(f"no deck {deck}")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    circuit, control = split_deck(deck.read_text(), root)
    # the deck's own first guesses are dropped; the settled point replaces them
    circuit = re.sub(r"^\.nodeset.*\n(\+.*\n)*", "", circuit + "\n",
                     flags=re.M | re.I)
    prologue = "\n".join([
        f"* {deck.name} run by benches/settled.py",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ])
    params = bench_params(os.environ)

    settle = folder / "settle.sp"
    # KLU for the power-up: with the default solver its pivot order, chosen
    # after a singular-matrix warning, made some power-ups crawl (design
    # failures 4.10)
    settle.write_text("\n".join([
        prologue, circuit, params, ".option klu",
        ".control",
        "set filetype=ascii",
        f"tran 100n {SETTLE_US}u {SETTLE_US - 1}u",
        "write settle.raw",
        ".endc",
        ".end", ""]))
    _, problem = run(settle, folder / "settle.log")
    if problem:
        fail(problem)
    voltages = read_last_point(folder / "settle.raw")
    if not voltages:
        fail("no node voltages in settle.raw")

    nodesets = nodeset_lines(voltages, source_nodes(circuit))
    reasons = []
    for attempt, options in enumerate(solvers(control), start=1):
        loop = folder / f"loop{attempt}.sp"
        loop.write_text("\n".join([
            prologue, circuit, params, f".option {options}", nodesets,
            control, ""]))
        output, problem = run(loop, folder / f"loop{attempt}.log")
        if problem is None:
            print(f"settled: operating point with '{options}', attempt {attempt}")
            sys.stdout.write(output)
            return 0
        reasons.append(f"'{options}': {problem}")
    fail("no solver setting reached the operating point: " + "; ".join(reasons))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
