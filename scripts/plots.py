#!/usr/bin/env python3
# ==============================================================================
# plots.py -- datasheet curves from the sign-off testbenches
# ==============================================================================
"""Draw the datasheet curves of the huira macro from signoff runs.

The curves are read from the files that the testbenches write with wrdata
into their own run folders.
"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/huira.toml"
RUN = "build/signoff/plots"
OUTPUT = "doc/plots"
JOBS = 2

CORNERS = ["tt", "ss_cold", "ff_hot"]
LABELS = {"tt": "tt, 3.3 V", "ss_cold": "ss_cold, 3.0 V", "ff_hot": "ff_hot, 3.6 V"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 4.0)
DPI = 100

WAKE_LIMIT_US = 20
WAKE_WINDOW_US = 55
LOAD_WINDOW_US = (70, 160)
PSRR_TARGET_DB = 40
PSRR_TARGET_HZ = 100e3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# (bench, corner, deck parameter), longest first
RUNS = [
    ("wake", "tt", None),
    ("tempco", "ss_cold", None),
    ("tempco", "ff_hot", None),
    ("tempco", "tt", None),
    ("stab_ldo", "tt", "iload=0"),
    ("stab_ldo", "tt", "iload=100u"),
    ("stab_prereg", "tt", "iload=0"),
    ("stab_prereg", "tt", "iload=100u"),
    ("stab_core", "tt", None),
    ("psrr", "ss_cold", None),
    ("psrr", "ff_hot", None),
    ("psrr", "tt", None),
    ("load", "ss_cold", None),
    ("load", "ff_hot", None),
    ("load", "tt", None),
]

LOOPS = [
    ("stab_core", None, "core", "tab:blue", "-"),
    ("stab_prereg", "iload=0", "pre-regulator, 0 uA", "tab:orange", "-"),
    ("stab_prereg", "iload=100u", "pre-regulator, 100 uA", "tab:orange", "--"),
    ("stab_ldo", "iload=0", "LDO, 0 uA", "tab:green", "-"),
    ("stab_ldo", "iload=100u", "LDO, 100 uA", "tab:green", "--"),
]


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_name(bench, corner, parameter):
    name = f"{bench}_{corner}"
    if parameter:
        name += "_" + parameter.replace("=", "_")
    return name


def command(bench, corner, parameter):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
             "--out", f"{RUN}/{run_name(bench, corner, parameter)}"]
    if parameter:
        words += ["--at", parameter]
    return words


def simulate(bench, corner, parameter):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    words = command(bench, corner, parameter)
    result = subprocess.run(words, cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    log = ROOT / RUN / f"{run_name(bench, corner, parameter)}.log"
    log.write_text(result.stdout + result.stderr)
    return " ".join(words), result.returncode


def simulate_all():
    (ROOT / RUN).mkdir(parents=True, exist_ok=True)
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(simulate, *run) for run in RUNS]
        for job in concurrent.futures.as_completed(jobs):
            text, status = job.result()
            print(f"plots: {text}: exit {status}", flush=True)
            if status:
                failed.append(text)
    return failed


def run_folder(bench, corner, parameter=None):
    """The one run folder that signoff sim left for this bench and corner."""
    top = ROOT / RUN / run_name(bench, corner, parameter) / "spec" / bench
    folders = sorted(path for path in top.glob(f"{corner}*") if path.is_dir())
    if len(folders) != 1:
        raise PlotError(f"{len(folders)} run folders under {top.relative_to(ROOT)}")
    return folders[0]


def printed(folder, pattern):
    """The last match of a pattern in the run's log, as a number."""
    text = ""
    for name in ("run.log", "command.log"):
        if (folder / name).exists():
            text += (folder / name).read_text(errors="replace")
    found = re.findall(pattern, text, re.M)
    if not found:
        raise PlotError(f"'{pattern}' not printed in {folder.relative_to(ROOT)}")
    return float(found[-1])


def figure_value(folder, name):
    return printed(folder, rf"^\s*{name}\s*=\s*({NUMBER})\s*$")


def columns(path):
    """Scale and vectors of a wrdata file of real vectors."""
    if not path.exists():
        raise PlotError(f"no {path.relative_to(ROOT)}")
    data = np.loadtxt(path, ndmin=2)
    return (data[:, 0], *data[:, 1::2].T)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, axes, title, source, output):
    axes[0].set_title(title, fontsize=9)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)
        axis.xaxis.label.set_size(8)
        axis.yaxis.label.set_size(8)
    figure.text(0.995, 0.005, f"scripts/plots.py, {source}", fontsize=5.5,
                color="0.45", ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"plots: {output.relative_to(ROOT)}")


def all_corners(bench):
    return f"signoff sim {CONFIG} {bench} --corner {','.join(CORNERS)}"


def plot_tempco(output):
    figure, axes = new_figure()
    for corner in CORNERS:
        folder = run_folder("tempco", corner)
        sweeps = sorted(folder.glob("vbg_temp_*"))
        if not sweeps:
            raise PlotError(f"no temperature sweep in {folder.relative_to(ROOT)}")
        temperature, vbg = np.concatenate([columns(path) for path in sweeps], axis=1)
        order = np.argsort(temperature)
        tc = figure_value(folder, "tc_ppm")
        axes[0].plot(temperature[order], vbg[order] * 1e3, color=COLOURS[corner],
                     label=f"{LABELS[corner]}, {tc:.1f} ppm/C")
    axes[0].set_xlim(-40, 105)
    axes[0].set_xlabel("temperature (C)")
    axes[0].set_ylabel("VBG (mV)")
    axes[0].legend(fontsize=7, title="corner, box-method TC", title_fontsize=7)
    finish(figure, axes, "VBG over temperature, extracted core, signoff sim, "
           "corners tt, ss_cold, ff_hot", all_corners("tempco"), output)


def plot_wake(output):
    folder = run_folder("wake", "tt")
    time, vdd, pd, vbg, vreg = columns(folder / "wake.txt")
    time_us = time * 1e6
    inside = time_us <= WAKE_WINDOW_US

    # last PD release inside the window
    high = pd > 0.5 * vdd
    falls = np.flatnonzero(high[:-1] & ~high[1:] & inside[1:])
    if not len(falls):
        raise PlotError("no PD release in the wake window")
    release = time_us[falls[-1] + 1]
    ready = printed(folder, rf"run 1 wake 0 ready\s+({NUMBER}) us")

    figure, axes = new_figure(rows=2)
    axes[0].plot(time_us[inside], vdd[inside], color="0.3", label="VDD")
    axes[0].plot(time_us[inside], pd[inside], color="tab:purple", label="PD")
    axes[0].set_ylabel("voltage (V)")
    axes[1].plot(time_us[inside], vbg[inside], color="tab:blue", label="VBG")
    axes[1].plot(time_us[inside], vreg[inside], color="tab:orange", label="VREG")
    axes[1].set_ylabel("voltage (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].set_xlim(0, WAKE_WINDOW_US)

    # markers, labelled in the upper panel where PD and VDD leave room
    marks = [(release, "0.5", ":", " PD release", 0.75),
             (release + ready, "tab:green", "-.", f" ready, {ready:.2f} us", 0.5),
             (release + WAKE_LIMIT_US, "tab:red", "--", f" limit, {WAKE_LIMIT_US} us", 0.25)]
    for time_mark, colour, style, text, height in marks:
        for axis in axes:
            axis.axvline(time_mark, color=colour, linewidth=0.8, linestyle=style)
        axes[0].text(time_mark, height, text, color=colour, fontsize=7,
                     transform=axes[0].get_xaxis_transform())
    handles = axes[0].get_lines()[:2] + axes[1].get_lines()[:2]
    axes[1].legend(handles=handles, fontsize=7, loc="center right")
    finish(figure, axes, "Wake-up from PD release, extracted core, signoff sim, corner tt",
           f"signoff sim {CONFIG} wake --corner tt, run 1", output)


def plot_load(output):
    figure, axes = new_figure(rows=2)
    for corner in CORNERS:
        folder = run_folder("load", corner)
        time, vreg, load = columns(folder / "load.txt")
        time_us = time * 1e6
        inside = time_us >= LOAD_WINDOW_US[0]
        undershoot = figure_value(folder, "undershoot_mv")
        axes[0].plot(time_us[inside], vreg[inside], color=COLOURS[corner],
                     label=f"{LABELS[corner]}, undershoot {undershoot:.1f} mV")
        if corner == "tt":
            axes[1].plot(time_us[inside], load[inside] * 1e6, color="0.3")
    axes[0].set_ylabel("VREG (V)")
    axes[1].legend(handles=axes[0].get_lines(), fontsize=7, loc="center right")
    axes[1].set_ylabel("load (uA)")
    axes[1].set_xlabel("time (us)")
    axes[1].set_xlim(*LOAD_WINDOW_US)
    finish(figure, axes, "Rail load step, extracted core, signoff sim, "
           "corners tt, ss_cold, ff_hot", all_corners("load"), output)


def plot_psrr(output):
    figure, axes = new_figure()
    for corner in CORNERS:
        folder = run_folder("psrr", corner)
        frequency, vbg_db, vdd_db = columns(folder / "psrr.txt")
        axes[0].semilogx(frequency, vdd_db - vbg_db, color=COLOURS[corner], label=LABELS[corner])
    axes[0].plot(PSRR_TARGET_HZ, PSRR_TARGET_DB, marker="v", color="tab:red", linestyle="none",
                 label=f"stretch target, {PSRR_TARGET_DB} dB at 100 kHz")
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("PSRR of VBG (dB)")
    axes[0].legend(fontsize=7)
    finish(figure, axes, "VBG supply rejection, extracted core, signoff sim, "
           "corners tt, ss_cold, ff_hot", all_corners("psrr"), output)


def plot_loops(output):
    figure, axes = new_figure(rows=2)
    for bench, parameter, label, colour, style in LOOPS:
        folder = run_folder(bench, "tt", parameter)
        frequency, gain, phase = columns(folder / "loop_gain.txt")
        margin = figure_value(folder, "phase_margin_deg")
        axes[0].semilogx(frequency, gain, color=colour, linestyle=style,
                         label=f"{label}, PM {margin:.1f} deg")
        axes[1].semilogx(frequency, phase, color=colour, linestyle=style)
    axes[0].axhline(0, color="0.3", linewidth=0.8)
    axes[1].axhline(-180, color="0.3", linewidth=0.8)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=6.5, loc="lower left")
    finish(figure, axes, "Loop gains, extracted core, signoff sim, corner tt",
           f"signoff sim {CONFIG} stab_core stab_prereg stab_ldo --corner tt"
           " --at iload=0 and 100u", output)


PLOTS = [
    ("vbg_temperature.png", plot_tempco),
    ("wake.png", plot_wake),
    ("load_step.png", plot_load),
    ("psrr.png", plot_psrr),
    ("loop_gain.png", plot_loops),
]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulate", action="store_true",
                        help="repeat the runs before drawing")
    parser.add_argument("--output", default=OUTPUT, help="folder for the PNGs")
    args = parser.parse_args(argv)

    failed = simulate_all() if args.simulate else []
    output = ROOT / args.output
    output.mkdir(parents=True, exist_ok=True)
    for name, draw in PLOTS:
        try:
            draw(output / name)
        except (PlotError, OSError, ValueError) as error:
            print(f"plots: {name} not drawn, {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} failure(s)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
