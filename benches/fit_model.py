#!/usr/bin/env python3
# ==============================================================================
# fit_model.py -- fits the VBG model and compares it with transistors
# ==============================================================================
"""usage: python3 benches/fit_model.py

Run by signoff as the command bench `model`, once for each corner, in
SIGNOFF_DIR with SIGNOFF_HEADER. The block testbenches (HBT unit, rhigh unit,
mirror, follower, unit mismatch) give the model's parameters; the whole macro
(benches/model_vbg.sp through benches/settled.py) gives the VBG curve that the
model is compared with, and the noise density that the model fits.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import huira_model as model  # noqa: E402

STEP_VBE = 0.002
STEP_VL = 0.002
TEMP_STEP = 5
SWEEP_TEMPS = np.arange(-40, 105 + 1, TEMP_STEP, dtype=float)
VBE_POINTS = np.arange(0.30, 0.80 + STEP_VBE / 2, STEP_VBE)
VL_POINTS = np.arange(1.90, 2.60 + STEP_VL / 2, STEP_VL)
MIRROR_CURRENTS = [0.6e-6, 1.0e-6, 1.6e-6]
N2_TARGET = 1.2
N1_STEP = 0.015
COPIES = 300
PMOS = "sg13_hv_pmos w=16u l=10u as=9.6p ad=9.6p ps=33.2u pd=33.2u"
NOISE_BAND = (0.1, 10.0)
LINE = (3.0, 3.6)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command")


def fail(message):
    print(f"model: error, {message}")
    sys.exit(1)


def ngspice(folder, name, body, header):
    """Run one block deck and return its folder; any error ends the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} block testbench of the model\n.include {header}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode} on {deck}")
    for line in log.splitlines():
        if ERROR.search(line):
            fail(f"'{line.strip()}' in {folder / (name + '.log')}")
    return folder


def columns(path, count, rows=None):
    """The y columns of a wrdata file written with wr_singlescale."""
    if not path.is_file():
        fail(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        fail(f"{path} cannot be read: {problem}")
    if data.shape[1] != count + 1 or (rows is not None and data.shape[0] != rows):
        fail(f"{path} holds {data.shape}, expected {rows} rows of {count + 1} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds a value that is not a number")
    return data[:, 0], [data[:, k + 1] for k in range(count)]


# ------------------------------------------------------------------------------
# Block testbenches
# ------------------------------------------------------------------------------

def dc_sweep(source, points):
    return f"dc {source} {points[0]:.4f} {points[-1]:.4f} {points[1] - points[0]:.4f} " \
           f"temp {SWEEP_TEMPS[0]:.0f} {SWEEP_TEMPS[-1]:.0f} {TEMP_STEP}"


def hbt_unit(folder, header):
    body = f"""Vb  b  0 0.5
Vib b  b1 0
Vc  c  0 {model.VCE_UNIT}
Vch ch 0 {model.VCE_UNIT + 0.25}
Vcs cs 0 {N2_TARGET}
Vs  s  0 0
X1  c  b1 0 0 npn13G2 Nx=1
X2  ch b  0 0 npn13G2 Nx=1
X3  cs b  0 s npn13G2 Nx=1
.control
set wr_singlescale
{dc_sweep("vb", VBE_POINTS)}
let ic = -i(vc)
let ib = i(vib)
let ich = -i(vch)
let isub = i(vs)
wrdata hbt.dat ic ib ich isub
.endc"""
    ngspice(folder, "hbt", body, header)
    vbe, (ic, ib, ic_high, substrate) = columns(folder / "hbt.dat", 4,
                                                len(VBE_POINTS) * len(SWEEP_TEMPS))
    temp = np.repeat(SWEEP_TEMPS, len(VBE_POINTS))
    hbt = model.fit_hbt(temp, vbe, ic, ib, ic_high)
    # substrate current of the unit with its collector at VBG, at VBE near 0.5 V
    near = int(np.argmin(np.abs(VBE_POINTS - 0.5)))
    leak = substrate.reshape(len(SWEEP_TEMPS), len(VBE_POINTS))[:, near]
    hbt.update(model.fit_leakage(SWEEP_TEMPS, leak))
    return hbt


def rhigh_unit(folder, header):
    body = """I1 0 r 1u
X1 r 0 0 rhigh w=3.5u l=46u
.control
set wr_singlescale
dc temp -40 105 5
wrdata rhigh.dat v(r)
.endc"""
    ngspice(folder, "rhigh", body, header)
    temp, (volts,) = columns(folder / "rhigh.dat", 1, len(SWEEP_TEMPS))
    return model.fit_rhigh(temp, volts / 1e-6)


def at_target(x, y, target):
    """x where y crosses target, in a monotonic sweep."""
    order = np.argsort(y)
    if not (y.min() <= target <= y.max()):
        return np.nan
    return float(np.interp(target, y[order], x[order]))


def mirror_cell(index, n1, sink):
    return f"""I{index}  n2_{index} 0 {sink}
XM10a{index} n1_{index} n2_{index} vl vl {PMOS}
XM10b{index} n1_{index} n2_{index} vl vl {PMOS}
XM11a{index} m11_{index} n2_{index} vl vl {PMOS}
XM11b{index} n2_{index} n2_{index} m11_{index} vl {PMOS}
Vn1{index} n1_{index} 0 {n1}"""


def mirror(folder, header):
    """M10:M11 over temperature, core current and N1 - N2, with N2 at 1.2 V."""
    cells, saves, cases = [], [], []
    for k, sink in enumerate(MIRROR_CURRENTS):
        for j, offset in enumerate((0.0, N1_STEP)):
            index = 2 * k + j
            cells.append(mirror_cell(index, N2_TARGET + offset, sink))
            saves.append(f"let n2v{index} = v(n2_{index})\nlet in1{index} = i(vn1{index})")
            cases.append((index, sink, offset))
    names = " ".join(f"n2v{i} in1{i}" for i, *_ in cases)
    body = "Vl vl 0 2.2\n" + "\n".join(cells) + f"""
.control
set wr_singlescale
{dc_sweep("vl", VL_POINTS)}
{chr(10).join(saves)}
wrdata mirror.dat {names}
.endc"""
    ngspice(folder, "mirror", body, header)
    vl, data = columns(folder / "mirror.dat", 2 * len(cases), len(VL_POINTS) * len(SWEEP_TEMPS))
    temps, currents, offsets, ratios = [], [], [], []
    vl_at = {}
    size = len(VL_POINTS)
    for position, (index, sink, offset) in enumerate(cases):
        n2, i_n1 = data[2 * position], data[2 * position + 1]
        for t, temp in enumerate(SWEEP_TEMPS):
            part = slice(t * size, (t + 1) * size)
            ratio = at_target(i_n1[part] / sink, n2[part], N2_TARGET)
            if not np.isfinite(ratio):
                fail(f"N2 never reaches {N2_TARGET} V in the mirror sweep at {temp} C")
            temps.append(temp)
            currents.append(sink)
            offsets.append(offset)
            ratios.append(ratio)
            if offset == 0.0 and sink == MIRROR_CURRENTS[1]:
                vl_at[temp] = at_target(vl[part], n2[part], N2_TARGET)
    return model.fit_mirror(temps, currents, offsets, ratios), vl_at


def follower(folder, header, currents):
    """N1 - VBG across M14 and M15 with their bias, N2 at VBG, VBG on the divider.

    The follower's bias is copied from N2, so each temperature runs at the
    core current I11 that the model gives there.
    """
    divider = "\n".join(f"XRD{k} d{k} d{k + 1} 0 rhigh w=3.5u l=46u" for k in range(63))
    sweeps = []
    for index, (temp, current) in enumerate(zip(SWEEP_TEMPS, currents)):
        sweeps.append(f"option temp={temp:.1f}\nalter i11 dc={current:.6e}\n"
                      f"dc vl {VL_POINTS[0]:.4f} {VL_POINTS[-1]:.4f} {STEP_VL:.4f}\n"
                      f"let gap = v(n2) - v(vbg)\nlet vbgv = v(vbg)\n"
                      f"wrdata follower_{index}.dat gap vbgv")
    body = f"""Vl  vl  0 2.2
Vn1 n1  0 {N2_TARGET}
I11 n2  0 {MIRROR_CURRENTS[1]}
XM11a m11 n2 vl vl {PMOS}
XM11b n2  n2 m11 vl {PMOS}
XM14 vl  n1 x   0   sg13_hv_nmos w=4u l=2u as=4.8p ad=4.8p ps=17.2u pd=17.2u
XM15 0   x  vbg vbg sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=17.2u pd=17.2u
XM16 vbg n2 vl vl  sg13_hv_pmos w=4u l=2.5u as=2.4p ad=2.4p ps=9.2u pd=9.2u
XM17 nb  n2 vl vl  sg13_hv_pmos w=2u l=5u   as=1.2p ad=1.2p ps=5.2u pd=5.2u
XM18 nb  nb 0 0    sg13_hv_nmos w=2u l=8u as=1.2p ad=1.2p ps=5.2u pd=5.2u
XM19 x   nb 0 0    sg13_hv_nmos w=2u l=8u as=1.2p ad=1.2p ps=5.2u pd=5.2u
Vd  vbg d0 0
{divider.replace("d63", "0")}
.control
set wr_singlescale
{chr(10).join(sweeps)}
.endc"""
    ngspice(folder, "follower", body, header)
    offsets = []
    for index, temp in enumerate(SWEEP_TEMPS):
        _, (gap, vbg) = columns(folder / f"follower_{index}.dat", 2, len(VL_POINTS))
        out = at_target(vbg, gap, 0.0)
        if not np.isfinite(out):
            fail(f"N2 never meets VBG in the follower sweep at {temp} C")
        offsets.append(N2_TARGET - out)
    return model.fit_follower(SWEEP_TEMPS, offsets)


def first_currents(params):
    """I11 over the sweep's temperatures, from the HBT and rhigh fits alone.

    The mirror and follower are not fitted yet, so the design's 4:1 ratio and
    no follower offset stand in for them here.
    """
    design = dict(params, mirror={"m_r": model.MIRROR, "tm": 0.0, "km": 0.0, "sm": 0.0, "i_r": 1e-6},
                  follower={"off_r": 0.0, "off_t": 0.0, "off_t2": 0.0})
    return model.core(SWEEP_TEMPS, design)["i11"]


def prereg(folder, header, netlist, i11, offset):
    """N2 - VBG that the pre-regulator leaves over the supply range.

    The pre-regulator cell runs with VBG from a source, its IB_PRE sink at the
    bias block's nominal 0.25 uA, and the core's mirror and follower copies as
    its load on VL, carrying the core current of the corner.
    """
    body = f""".include {netlist}
Vdd vdd 0 3.3
Vbg vbg 0 {N2_TARGET}
Xpre vdd vl n2 vbg gate gate pfb ib 0 0 huira_prereg
Iib ib 0 0.25u
{mirror_cell(0, N2_TARGET + offset, i11).replace("n2_0", "n2")}
XM16 f16 n2 vl vl sg13_hv_pmos w=4u l=2.5u as=2.4p ad=2.4p ps=9.2u pd=9.2u
XM17 f17 n2 vl vl sg13_hv_pmos w=2u l=5u   as=1.2p ad=1.2p ps=5.2u pd=5.2u
Vf16 f16 0 {N2_TARGET}
Vf17 f17 0 0.6
.nodeset v(vl)=2.15 v(n2)={N2_TARGET}
.control
set wr_singlescale
* The first point of a sweep that starts from the nodesets can settle with
* the VFB pair off balance (17.6 mV at ss_cold and 3.0 V), so the sweep runs
* twice and only the second, which starts from the first one's last point,
* is kept.
dc vdd {LINE[0]} {LINE[1]} 0.05
dc vdd {LINE[0]} {LINE[1]} 0.05
let gap = v(n2) - v(vbg)
wrdata prereg.dat gap
.endc"""
    ngspice(folder, "prereg", body, header)
    vdd, (gap,) = columns(folder / "prereg.dat", 1, 13)
    return vdd, gap


def mismatch_header(header):
    """The corner's model sections with their mismatch twins, for the unit sigmas."""
    text = Path(header).read_text()
    out = []
    for line in text.splitlines():
        match = re.match(r"(\.lib\s+\S*corner(MOShv|RES|HBT)\.lib\s+)(\S+)$", line.strip())
        if match and not match.group(3).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(3)}_mismatch"
        out.append(line)
    if sum("_mismatch" in line for line in out) != 3:
        fail(f"{header} does not name the MOShv, RES and HBT sections of a corner")
    return "\n".join(out) + "\n"


def unit_sigmas(folder, header, vl):
    """Relative sigma of one HBT unit's area, one rhigh unit and the mirror ratio."""
    statistical = folder / "header_mismatch.spice"
    statistical.write_text(mismatch_header(header))
    lines = ["Vb b 0 0.55", "Vc c 0 0.75", f"Vl vl 0 {vl:.4f}"]
    for k in range(COPIES):
        lines += [f"Vq{k} c q{k} 0", f"XQ{k} q{k} b 0 0 npn13G2 Nx=1",
                  f"Ir{k} 0 r{k} 1u", f"XR{k} r{k} 0 0 rhigh w=3.5u l=46u",
                  mirror_cell(k, N2_TARGET, MIRROR_CURRENTS[1])]
    lets = []
    for k in range(COPIES):
        lets += [f"let area[{k}] = i(vq{k})", f"let res[{k}] = v(r{k})",
                 f"let ratio[{k}] = i(vn1{k})"]
    body = "\n".join(lines) + f"""
.control
op
let area = vector({COPIES})
let res = vector({COPIES})
let ratio = vector({COPIES})
{chr(10).join(lets)}
print area res ratio > units.txt
.endc"""
    ngspice(folder, "units", body, statistical)
    values = {"area": [], "res": [], "ratio": []}
    for line in (folder / "units.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            for key, field in zip(values, fields[1:]):
                values[key].append(float(field))
    if any(len(v) != COPIES for v in values.values()):
        fail(f"units.txt holds {[len(v) for v in values.values()]} values, {COPIES} expected each")
    relative = {key: np.std(v, ddof=1) / abs(np.mean(v)) for key, v in values.items()}
    return {"hbt_area": float(relative["area"]), "rhigh": float(relative["res"]),
            "mirror": float(relative["ratio"])}


# ------------------------------------------------------------------------------
# Whole macro
# ------------------------------------------------------------------------------

def macro(folder):
    environ = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settled.py"),
                             "benches/model_vbg.sp"], cwd=ROOT, env=environ,
                            capture_output=True, text=True, timeout=3600)
    (folder / "settled.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"the whole macro did not run, see {folder / 'settled.out'}")
    temps, values = [], []
    for name in ("up", "down"):
        path = folder / f"vbg_{name}.dat"
        if path.is_file():
            temp, (vbg,) = columns(path, 1)
            temps.append(temp)
            values.append(vbg)
    if not temps:
        fail("no temperature sweep of the whole macro was written")
    temp = np.concatenate(temps)
    vbg = np.concatenate(values)
    temp, unique = np.unique(np.round(temp, 6), return_index=True)
    vbg = vbg[unique]
    if temp.min() > -40 + 1e-6 or temp.max() < 105 - 1e-6:
        fail(f"the sweeps cover {temp.min()} to {temp.max()} C, not -40 to 105 C")
    frequency, (density,) = columns(folder / "vbg_noise.dat", 1)
    return temp, vbg, frequency, density


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    header = os.environ["SIGNOFF_HEADER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    blocks = folder / "blocks"
    whole = folder / "macro"
    blocks.mkdir(parents=True, exist_ok=True)
    whole.mkdir(parents=True, exist_ok=True)
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", model.T_REF))

    try:
        params = {"hbt": hbt_unit(blocks, header), "rhigh": rhigh_unit(blocks, header)}
        params["mirror"], vl_at = mirror(blocks, header)
        params["follower"] = follower(blocks, header, first_currents(params))
        vl = float(np.interp(corner_temp, SWEEP_TEMPS, [vl_at[t] for t in SWEEP_TEMPS]))
        sigmas = unit_sigmas(blocks, header, vl)
        here = model.core(corner_temp, params)
        vdd, gap = prereg(blocks, header, os.environ["SIGNOFF_NETLIST"], float(here["i11"]),
                          float(model.follower_offset(corner_temp, params["follower"])))
        supply = model.line(corner_temp, params, gap)

        temp, measured, frequency, density = macro(whole)
        error, where, signed = model.worst_error(temp, measured, params)
        terms = model.mismatch_terms(corner_temp, params, sigmas)
        noise = model.fit_noise(frequency, density)
        band = model.integrated_noise(noise, *NOISE_BAND)
    except model.ModelError as problem:
        fail(str(problem))

    predicted = model.vbg(temp, params)
    np.savetxt(folder / "vbg_curves.csv", np.column_stack([temp, measured, predicted]),
               delimiter=",", header="temp_c,vbg_transistors_v,vbg_model_v", comments="")
    np.savetxt(folder / "noise.csv", np.column_stack([frequency, density]),
               delimiter=",", header="frequency_hz,vbg_density_v_per_rthz", comments="")
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": corner_temp,
              "params": params, "sigmas": sigmas, "terms_v": terms, "noise": noise,
              "current_exponent": model.current_exponent(params),
              "line_vdd_v": vdd.tolist(), "line_n2_offset_v": gap.tolist(),
              "line_vbg_v": supply.tolist(), "line_delta_v": float(supply.max() - supply.min()),
              "vbg_error_v": error, "worst_temp_c": where, "worst_signed_v": signed}
    (folder / "model.json").write_text(json.dumps(record, indent=1))

    hbt = params["hbt"]
    print(f"model: hbt n_r {hbt['n_r']:.5f}, tn {hbt['tn']:.3e}/K, VG0 {hbt['vg0']:.4f} V, "
          f"eta {hbt['eta']:.3f}, IS_r {hbt['is_r']:.4e} A, beta_r {hbt['beta_r']:.0f}, "
          f"VAF {hbt['vaf']:.0f} V, fit within {hbt['fit_mv']:.3f} mV")
    unit = params["rhigh"]
    print(f"model: rhigh R_r {unit['r_r']:.1f} ohm, tc1 {unit['tc1']:.4e}/K, tc2 {unit['tc2']:.3e}/K2")
    mirror_fit = params["mirror"]
    print(f"model: mirror m_r {mirror_fit['m_r']:.5f}, tm {mirror_fit['tm']:.3e}/K, "
          f"km {mirror_fit['km']:.3e}, sm {mirror_fit['sm']:.3e}/V")
    print(f"model: follower offset {params['follower']['off_r'] * 1e3:.2f} mV at {model.T_REF:.0f} C")
    print(f"model: unit sigmas hbt area {sigmas['hbt_area'] * 100:.2f} %, rhigh {sigmas['rhigh'] * 100:.3f} %, "
          f"mirror ratio {sigmas['mirror'] * 100:.3f} %")
    print(f"model: sigma terms npn13G2 area {terms['npn13G2 area'] * 1e3:.2f} mV, "
          f"rhigh units {terms['rhigh units'] * 1e3:.2f} mV, mirror units {terms['mirror units'] * 1e3:.2f} mV")
    print(f"model: line {LINE[0]} to {LINE[1]} V, N2 - VBG {gap.min() * 1e6:.2f} to {gap.max() * 1e6:.2f} uV, "
          f"VBG moves {(supply.max() - supply.min()) * 1e6:.3f} uV")
    print(f"model: worst VBG error {signed * 1e3:+.3f} mV at {where:.0f} C "
          f"(model {model.vbg(where, params):.5f} V)")
    print(f"model: noise white {np.sqrt(noise['white']) * 1e9:.1f} nV/rtHz, "
          f"1/f^{noise['gamma']:.2f} corner {noise['corner_hz']:.1f} Hz, an estimate from .noise")
    print(f"vbg_error_mv = {error * 1e3:.4f}")
    print(f"noise_0p1_10hz_uvrms = {band * 1e6:.4f}")
    print(f"sigma_mv = {terms['total'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
