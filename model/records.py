#!/usr/bin/env python3
# ==============================================================================
# records.py -- untrimmed yield and noise records of the model
# ==============================================================================
"""usage: python3 model/records.py [--simulate] [--samples 1000] [--seed 20261225]

With --simulate, the model testbench is run at each corner (signoff sim
signoff/huira.toml model, extracted core), each into its own folder under
build/signoff/records/; without it, the last such runs are read. The model is
then fitted from that run's block simulations and gives:
- the untrimmed yield over seeded model samples against VBG within 1.5 % of
  1.2 V at the corner's temperature, with the sigma of each source;
- the VBG noise density from 0.1 Hz to 100 kHz (.noise of the macro) with the
  model's white and 1/f fit, and integrated figures.
doc/records.rst, doc/records/*.csv and doc/records/*.png are written, and a
corner whose run or record fails is written down as failed.
"""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import huira_model as model  # noqa: E402
from crossings import grid  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
RUNS = ROOT / "build" / "signoff" / "records"
OUT = ROOT / "doc" / "records"
BANDS = [(0.1, 10.0), (10.0, 1e3), (0.1, 1e5)]


def simulate(corner):
    folder = RUNS / corner
    command = ["signoff", "sim", "signoff/huira.toml", "model", "--corner", corner,
               "-j", "1", "--out", str(folder)]
    environ = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "records.log").write_text(result.stdout + result.stderr)
    return " ".join(command)


def load(corner):
    """The model run's record at a corner, or the reason that there is none."""
    run = RUNS / corner / "spec" / "model" / corner
    path = run / "model.json"
    if not path.is_file():
        return None, f"no model record in {run.relative_to(ROOT)}"
    record = json.loads(path.read_text())
    noise = np.loadtxt(run / "noise.csv", delimiter=",", skiprows=1, ndmin=2)
    return record | {"frequency": noise[:, 0], "density": noise[:, 1]}, ""


def band_rms(frequency, density, low, high):
    """RMS of the simulated density over a band, by the trapezoid rule."""
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if keep.sum() < 2:
        raise model.ModelError(f"the noise sweep does not cover {low} to {high} Hz")
    return float(np.sqrt(np.trapezoid(density[keep] ** 2, frequency[keep])))


def yield_row(corner, record, samples, seed):
    values = model.sample(record["temp_c"], record["params"], record["sigmas"], samples, seed)
    terms = record["terms_v"]
    return {"corner": corner, "temp_c": record["temp_c"], "samples": samples, "seed": seed,
            "nominal_v": float(model.vbg(record["temp_c"], record["params"])),
            "mean_v": float(values.mean()), "sigma_mv": float(values.std(ddof=1) * 1e3),
            "min_v": float(values.min()), "max_v": float(values.max()),
            "yield_pct": model.yield_fraction(values) * 100,
            "hbt_mv": terms["npn13G2 area"] * 1e3, "rhigh_mv": terms["rhigh units"] * 1e3,
            "mirror_mv": terms["mirror units"] * 1e3, "status": "done"}, values


def noise_row(corner, record):
    frequency, density = record["frequency"], record["density"]
    fit = record["noise"]
    row = {"corner": corner, "white_nv": np.sqrt(fit["white"]) * 1e9, "gamma": fit["gamma"],
           "flicker_corner_hz": fit["corner_hz"], "status": "done"}
    for low, high in BANDS:
        name = f"{low:g}_{high:g}"
        row[f"model_{name}_uv"] = model.integrated_noise(fit, low, high) * 1e6
        row[f"sim_{name}_uv"] = band_rms(frequency, density, low, high) * 1e6
    return row


DENSITY_POINTS = [0.1, 0.3, 1, 3, 10, 30, 100, 300, 1e3, 3e3, 1e4, 3e4, 1e5]


def density_table(records):
    """VBG noise density at a few frequencies a decade, from the .noise sweep."""
    lines = ["frequency_hz," + ",".join(f"{corner}_nv_per_rthz" for corner in records)]
    for frequency in DENSITY_POINTS:
        values = []
        for record in records.values():
            f, d = record["frequency"], record["density"]
            if not f.min() * (1 - 1e-9) <= frequency <= f.max() * (1 + 1e-9):
                raise model.ModelError(f"the noise sweep does not reach {frequency} Hz")
            values.append(f"{np.exp(np.interp(np.log(frequency), np.log(f), np.log(d))) * 1e9:.1f}")
        lines.append(f"{frequency:g}," + ",".join(values))
    (OUT / "noise_density.csv").write_text("\n".join(lines) + "\n")
    return lines


def write_csv(path, rows, keys):
    lines = [",".join(keys)]
    for row in rows:
        lines.append(",".join(f"{row[k]:.6g}" if isinstance(row.get(k), float) else str(row.get(k, ""))
                              for k in keys))
    path.write_text("\n".join(lines) + "\n")


def plots(records, samples_by_corner, seed):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, values in samples_by_corner.items():
        axes.hist(values * 1e3, bins=40, histtype="step", label=corner)
    for edge in (1182, 1218):
        axes.axvline(edge, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VBG (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Untrimmed VBG, model, {len(next(iter(samples_by_corner.values()), []))} "
                   f"samples a corner, seed {seed}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "yield.png")
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, record in records.items():
        line, = axes.loglog(record["frequency"], record["density"] * 1e9, label=f"{corner}, .noise")
        fit = record["noise"]
        low = record["frequency"][record["frequency"] <= 1e4]
        axes.loglog(low, np.sqrt(fit["white"] + fit["flicker"] / low ** fit["gamma"]) * 1e9, "--",
                    color=line.get_color(), linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VBG noise (nV/rtHz)")
    axes.set_title("VBG noise density, .noise of the macro (extracted core); dashed: model fit",
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "noise.png")
    plt.close(figure)


def table(rows, keys, heads):
    return "\n".join(grid(heads, [[r[k] for k in keys] for r in rows]))


def report(yields, noises, command, samples, seed):
    def fmt(row, key, digits):
        value = row.get(key)
        return f"{value:.{digits}f}" if isinstance(value, float) else "failed"

    ytext = [{"corner": r["corner"], "status": r["status"],
              **{k: fmt(r, k, d) for k, d in (("mean_v", 4), ("sigma_mv", 2), ("min_v", 4),
                                                ("max_v", 4), ("yield_pct", 1), ("hbt_mv", 2),
                                                ("rhigh_mv", 2), ("mirror_mv", 2))}}
             for r in yields]
    ntext = [{"corner": r["corner"], "status": r["status"],
              **{k: fmt(r, k, d) for k, d in (("white_nv", 0), ("gamma", 2), ("flicker_corner_hz", 0),
                                                ("model_0.1_10_uv", 1), ("sim_0.1_10_uv", 1),
                                                ("model_10_1000_uv", 1), ("sim_10_1000_uv", 1),
                                                ("sim_0.1_100000_uv", 1))}}
             for r in noises]
    text = f"""..
   Generated by model/records.py; do not edit. Command: {command}

==============================
huira records of the VBG model
==============================

These records are too long for CI. Each comes from the model testbench
(``signoff sim signoff/huira.toml model``, one run a corner, Brokaw core
extracted, other blocks schematic), whose block simulations give the model's
parameters and whose whole-macro run gives the .noise density. They were made
by ``{command}``.

1. Untrimmed yield
==================

The table below gives {samples} model samples a corner, seed {seed}, each drawing
every npn13G2 unit's area, every rhigh unit and the mirror ratio on its own,
with the unit sigmas that the testbench measures at the corner. VBG is taken at
the corner's temperature, and the yield counts samples within 1.5 % of 1.2 V
(1.182 to 1.218 V). The last three columns split the model's sigma by source.

{table(ytext, ["corner", "mean_v", "sigma_mv", "min_v", "max_v", "yield_pct", "hbt_mv", "rhigh_mv", "mirror_mv", "status"],
       ["corner", "mean (V)", "sigma (mV)", "min (V)", "max (V)", "yield (%)", "npn13G2 (mV)", "rhigh (mV)", "mirror (mV)", "status"])}

.. image:: records/yield.png

2. Noise
========

The table below gives the VBG noise from .noise of the whole macro at each
corner's temperature, an estimate because ngspice's .noise is a small-signal
analysis about the operating point. The model fits a white term and a 1/f^gamma
term below 10 kHz. The integrated figures are given from the model's fit and from the
simulated density itself (trapezoid rule), in uVrms.

{table(ntext, ["corner", "white_nv", "gamma", "flicker_corner_hz", "model_0.1_10_uv", "sim_0.1_10_uv", "model_10_1000_uv", "sim_10_1000_uv", "sim_0.1_100000_uv", "status"],
       ["corner", "white (nV/rtHz)", "gamma", "1/f corner (Hz)", "0.1-10 Hz model", "0.1-10 Hz .noise", "10 Hz-1 kHz model", "10 Hz-1 kHz .noise", "0.1 Hz-100 kHz .noise", "status"])}

The density itself is tabulated in doc/records/noise_density.csv at two
points a decade, in nV/rtHz.

.. image:: records/noise.png
"""
    (ROOT / "doc" / "records.rst").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulate", action="store_true")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=20261225)
    args = parser.parse_args(argv)

    command = f"python3 model/records.py --simulate --samples {args.samples} --seed {args.seed}"
    if not args.simulate:
        command = f"python3 model/records.py --samples {args.samples} --seed {args.seed}, " \
            "redrawn from the last runs of --simulate"
    if args.simulate:
        with ThreadPoolExecutor(max_workers=3) as pool:
            list(pool.map(simulate, CORNERS))

    OUT.mkdir(parents=True, exist_ok=True)
    records, yields, noises, samples_by_corner = {}, [], [], {}
    failed = False
    for corner in CORNERS:
        record, reason = load(corner)
        if record is None:
            failed = True
            yields.append({"corner": corner, "status": f"failed: {reason}"})
            noises.append({"corner": corner, "status": f"failed: {reason}"})
            continue
        try:
            row, values = yield_row(corner, record, args.samples, args.seed)
            yields.append(row)
            samples_by_corner[corner] = values
            noises.append(noise_row(corner, record))
            records[corner] = record
        except model.ModelError as problem:
            failed = True
            yields.append({"corner": corner, "status": f"failed: {problem}"})
            noises.append({"corner": corner, "status": f"failed: {problem}"})

    write_csv(OUT / "yield.csv", yields, ["corner", "temp_c", "samples", "seed", "nominal_v", "mean_v",
                                          "sigma_mv", "min_v", "max_v", "yield_pct", "hbt_mv",
                                          "rhigh_mv", "mirror_mv", "status"])
    keys = ["corner", "white_nv", "gamma", "flicker_corner_hz"] + [
        f"{kind}_{low:g}_{high:g}_uv" for low, high in BANDS for kind in ("model", "sim")] + ["status"]
    write_csv(OUT / "noise.csv", noises, keys)
    if records:
        density_table(records)
        plots(records, samples_by_corner, args.seed)
    report(yields, noises, command, args.samples, args.seed)
    for row in yields:
        print(f"records: {row['corner']}: yield {row.get('yield_pct', 'failed')}, "
              f"sigma {row.get('sigma_mv', '-')} mV, {row['status']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
