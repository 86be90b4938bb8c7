# ==============================================================================
# huira_model.py -- Brokaw model of VBG: drift, mismatch and noise
# ==============================================================================
"""Model of the huira reference, written as the Brokaw core's equations.

    VBE    = n(T) VT ln(IC / (IS(T) A (1 + VCE/VAF)))
    IS(T)  = IS_r exp((VG0 (1 - T/T_r) - eta VT ln(T/T_r)) / (n(T) VT))
    dVBE   = VBE10 - VBE11 = n VT ln(m A11/A10 (1 + VCE11/VAF)/(1 + VCE10/VAF))
    IE11   = dVBE / R11
    I10    = m (I11 + IL) - IL
    VB     = VBE10 + (IE10 + IE11) R10 = VBE10 + (1 + I10/I11)(R10/R11) dVBE
    VBG    = VB (RDT + RDB)/RDB + (IB10 + IB11) RDT

n(T) is the ideality of the unit, IS_r its saturation current at T_r, VG0 and
eta the band-gap and temperature exponent of IS, m the mirror ratio and IL the
leakage of each 128-unit collector to the substrate, which the mirror supplies
on both sides. The unit
counts, the 4:1 mirror and the divider are the design's own and are typed
below; every other parameter is fitted from block simulations at the corner
(HBT unit, rhigh unit, mirror, follower) and never from VBG itself.
"""

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_REF = 27.0

# ------------------------------------------------------------------------------
# Design constants
# ------------------------------------------------------------------------------
MIRROR = 4          # M10:M11
HBT_UNITS = 128     # npn13G2 instances of Q10 and of Q11
R11_UNITS = 2
R10_UNITS = 5
RDT_UNITS = 9
RDB_UNITS = 54
VCE_UNIT = 0.75     # collector-emitter voltage of the HBT unit testbench

# window of unit collector current used in the fits, around the core's density
FIT_CURRENT = (3e-9, 8e-8)
TEMPERATURES = np.arange(-40.0, 105.0 + 0.5, 1.0)


class ModelError(Exception):
    """A block simulation that the model cannot use."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c) + KELVIN) / CHARGE


# ------------------------------------------------------------------------------
# HBT unit
# ------------------------------------------------------------------------------

def ideality(temp_c, hbt):
    return hbt["n_r"] * (1.0 + hbt["tn"] * (np.asarray(temp_c) - T_REF))


def vbe(temp_c, current, hbt, area=1.0, vce=VCE_UNIT):
    """Base-emitter voltage of `area` units carrying `current` in total."""
    temp_c = np.asarray(temp_c, dtype=float)
    vt = thermal_voltage(temp_c)
    ratio = (temp_c + KELVIN) / (T_REF + KELVIN)
    early = (1.0 + vce / hbt["vaf"]) / (1.0 + VCE_UNIT / hbt["vaf"])
    return (ideality(temp_c, hbt) * vt * np.log(current / (hbt["is_r"] * area * early))
            - hbt["eta"] * vt * np.log(ratio) + hbt["vg0"] * (1.0 - ratio))


def beta(temp_c, current, hbt):
    """Current gain of a unit at its own collector current."""
    ratio = (np.asarray(temp_c) + KELVIN) / (T_REF + KELVIN)
    return hbt["beta_r"] * ratio ** hbt["xb"] * (current / hbt["i_r"]) ** hbt["kb"]


def leakage(temp_c, hbt):
    """Collector-substrate leakage of one unit at VCS = VBG."""
    delta = np.asarray(temp_c) - T_REF
    return np.exp(hbt["leak_0"] + hbt["leak_1"] * delta + hbt["leak_2"] * delta ** 2)


def fit_leakage(temp_c, current):
    """ln(IL) of a unit as a quadratic in temperature."""
    current = np.asarray(current, dtype=float)
    if len(current) < 3 or np.any(~(current > 0)):
        raise ModelError("the unit's substrate leakage is missing or not positive")
    c2, c1, c0 = np.polyfit(np.asarray(temp_c, dtype=float) - T_REF, np.log(current), 2)
    return {"leak_0": float(c0), "leak_1": float(c1), "leak_2": float(c2)}


def fit_hbt(temp_c, vbe_v, ic, ib, ic_high=None):
    """Fit the unit's n_r, tn, IS_r, VG0 and eta, its beta and its Early voltage.

    temp_c, vbe_v, ic and ib are flat arrays of the unit's DC sweep at VCE_UNIT;
    ic_high is the collector current of the same sweep at VCE_UNIT + 0.25 V.
    """
    temp_c, vbe_v, ic, ib = (np.asarray(x, dtype=float) for x in (temp_c, vbe_v, ic, ib))
    keep = (ic > FIT_CURRENT[0]) & (ic < FIT_CURRENT[1]) & (ib > 0)
    if keep.sum() < 20 or len(np.unique(temp_c[keep])) < 5:
        raise ModelError("the HBT unit sweep has too few points in the fit window")
    t, v, c, b = temp_c[keep], vbe_v[keep], ic[keep], ib[keep]

    vt = thermal_voltage(t)
    ratio = (t + KELVIN) / (T_REF + KELVIN)

    def residual(x):
        n_r, tn, log_is, vg0, eta = x
        n = n_r * (1.0 + tn * (t - T_REF))
        model = n * vt * (np.log(c) - log_is) - eta * vt * np.log(ratio) + vg0 * (1.0 - ratio)
        return (model - v) * 1e3

    start = [1.0, 0.0, np.log(1e-17), 1.1, 3.0]
    result = least_squares(residual, start, x_scale=[0.01, 1e-4, 1.0, 0.05, 0.5])
    if not result.success:
        raise ModelError("the HBT unit fit did not converge")
    n_r, tn, log_is, vg0, eta = result.x

    i_r = np.sqrt(FIT_CURRENT[0] * FIT_CURRENT[1])
    design = np.column_stack([np.ones_like(t), np.log(ratio), np.log(c / i_r)])
    (log_beta, xb, kb), *_ = np.linalg.lstsq(design, np.log(c / b), rcond=None)

    hbt = {"n_r": n_r, "tn": tn, "is_r": float(np.exp(log_is)), "vg0": vg0, "eta": eta,
           "beta_r": float(np.exp(log_beta)), "xb": xb, "kb": kb, "i_r": i_r,
           "vaf": np.inf, "fit_mv": float(np.max(np.abs(result.fun)))}
    if ic_high is not None:
        ic_high = np.asarray(ic_high, dtype=float)[keep]
        gain = np.median(ic_high / c) - 1.0
        if not gain > 0:
            raise ModelError("the HBT unit shows no Early effect")
        # IC(VCE + 0.25) / IC(VCE) = (VAF + VCE + 0.25) / (VAF + VCE)
        hbt["vaf"] = 0.25 / gain - VCE_UNIT
    return {key: float(value) for key, value in hbt.items()}


# ------------------------------------------------------------------------------
# rhigh unit, mirror and follower
# ------------------------------------------------------------------------------

def resistance(temp_c, unit):
    delta = np.asarray(temp_c) - T_REF
    return unit["r_r"] * (1.0 + unit["tc1"] * delta + unit["tc2"] * delta ** 2)


def fit_rhigh(temp_c, ohms):
    delta = np.asarray(temp_c, dtype=float) - T_REF
    ohms = np.asarray(ohms, dtype=float)
    if len(delta) < 3 or np.any(ohms <= 0):
        raise ModelError("the rhigh unit sweep is empty or negative")
    c2, c1, c0 = np.polyfit(delta, ohms, 2)
    fit = c0 + c1 * delta + c2 * delta ** 2
    return {"r_r": float(c0), "tc1": float(c1 / c0), "tc2": float(c2 / c0),
            "fit_pct": float(np.max(np.abs(fit / ohms - 1.0)) * 100)}


def mirror_ratio(temp_c, i11, offset, mirror):
    """M10:M11 as measured, at the core current I11 and N1 - N2 = offset."""
    delta = np.asarray(temp_c) - T_REF
    return mirror["m_r"] * (1.0 + mirror["tm"] * delta + mirror["km"] * np.log(i11 / mirror["i_r"])
                            + mirror["sm"] * offset)


def fit_mirror(temp_c, i11, offset, ratio):
    """Fit m_r, tm, km and sm to the mirror's ratio over temperature, current and N1 - N2."""
    temp_c, i11, offset, ratio = (np.asarray(x, dtype=float) for x in (temp_c, i11, offset, ratio))
    if len(ratio) < 8 or np.any(~np.isfinite(ratio)) or np.any(ratio <= 0):
        raise ModelError("the mirror sweep is empty or invalid")
    i_r = float(np.exp(np.mean(np.log(i11))))
    design = np.column_stack([np.ones_like(ratio), temp_c - T_REF, np.log(i11 / i_r), offset])
    (a, b, c, d), *_ = np.linalg.lstsq(design, ratio, rcond=None)
    mirror = {"m_r": float(a), "tm": float(b / a), "km": float(c / a), "sm": float(d / a), "i_r": i_r}
    fit = mirror_ratio(temp_c, i11, offset, mirror)
    mirror["fit_ppm"] = float(np.max(np.abs(fit / ratio - 1.0)) * 1e6)
    return mirror


def follower_offset(temp_c, follower):
    """N1 - VBG across the follower (M14 down, M15 up)."""
    delta = np.asarray(temp_c) - T_REF
    return follower["off_r"] + follower["off_t"] * delta + follower["off_t2"] * delta ** 2


def fit_follower(temp_c, offset):
    delta = np.asarray(temp_c, dtype=float) - T_REF
    offset = np.asarray(offset, dtype=float)
    if len(delta) < 3 or np.any(~np.isfinite(offset)):
        raise ModelError("the follower sweep is empty or invalid")
    c2, c1, c0 = np.polyfit(delta, offset, 2)
    return {"off_r": float(c0), "off_t": float(c1), "off_t2": float(c2)}


# ------------------------------------------------------------------------------
# Brokaw core
# ------------------------------------------------------------------------------

def core(temp_c, params, draw=None, iterations=6, n2_offset=0.0):
    """VBG and the core's inner quantities at each temperature.

    n2_offset is N2 - VBG, which the pre-regulator leaves; it moves VCE11 and
    the mirror's N1 - N2.

    draw may hold one mismatch sample, or arrays of them, as relative
    deviations: area10 and area11 (mean unit area of each side), r11, r10, rdt,
    rdb (each string) and mirror (the ratio).
    """
    hbt, unit, mirror, follower = (params[key] for key in ("hbt", "rhigh", "mirror", "follower"))
    draw = draw or {}
    shift = {key: np.asarray(draw.get(key, 0.0)) for key in
             ("area10", "area11", "r11", "r10", "rdt", "rdb", "mirror")}
    temp_c = np.asarray(temp_c, dtype=float)
    vt = thermal_voltage(temp_c)
    n = ideality(temp_c, hbt)

    r_unit = resistance(temp_c, unit)
    r11 = R11_UNITS * r_unit * (1.0 + shift["r11"])
    r10 = R10_UNITS * r_unit * (1.0 + shift["r10"])
    rdt = RDT_UNITS * r_unit * (1.0 + shift["rdt"])
    rdb = RDB_UNITS * r_unit * (1.0 + shift["rdb"])
    area10 = HBT_UNITS * (1.0 + shift["area10"])
    area11 = HBT_UNITS * (1.0 + shift["area11"])

    offset = follower_offset(temp_c, follower)
    collector_leak = HBT_UNITS * leakage(temp_c, hbt)
    vce10 = vce11 = VCE_UNIT
    i11 = np.full_like(temp_c, 1e-6)
    i10 = MIRROR * i11
    for _ in range(iterations):
        m = mirror_ratio(temp_c, i11, offset - n2_offset, mirror) * (1.0 + shift["mirror"])
        early = (1.0 + vce11 / hbt["vaf"]) / (1.0 + vce10 / hbt["vaf"])
        dvbe = n * vt * np.log(i10 / i11 * area11 / area10 * early)

        ie11 = dvbe / r11
        beta11 = beta(temp_c, ie11 / area11, hbt)
        i11 = ie11 * beta11 / (1.0 + beta11)
        i10 = m * (i11 + collector_leak) - collector_leak
        beta10 = beta(temp_c, i10 / area10, hbt)
        ie10 = i10 * (1.0 + beta10) / beta10

        ve = (ie10 + ie11) * r10
        vbe10 = vbe(temp_c, i10, hbt, area=area10, vce=vce10)
        vb = vbe10 + ve
        base = i10 / beta10 + i11 / beta11
        vbg = vb * (rdt + rdb) / rdb + base * rdt

        vce10 = vbg + offset - ve
        vce11 = vbg + n2_offset - (ve + dvbe)
    return {"vbg": vbg, "vb": vb, "ve": ve, "dvbe": dvbe, "i10": i10, "i11": i11,
            "m": m, "vbe10": vbe10, "base": base}


def vbg(temp_c, params, draw=None):
    return core(temp_c, params, draw)["vbg"]


def line(temp_c, params, n2_offset):
    """VBG over supply, through the pre-regulator's N2 - VBG at each supply."""
    n2_offset = np.asarray(n2_offset, dtype=float)
    return core(np.full_like(n2_offset, float(temp_c)), params, n2_offset=n2_offset)["vbg"]


def current_exponent(params):
    """d ln(IC10)/d ln(T) at T_r, the current's own temperature exponent."""
    temps = np.array([T_REF - 1.0, T_REF + 1.0])
    i10 = core(temps, params)["i10"]
    return float(np.log(i10[1] / i10[0]) / np.log((temps[1] + KELVIN) / (temps[0] + KELVIN)))


def worst_error(temp_c, measured, params):
    """Largest |model - measured| of VBG over the points given, and where it lies."""
    temp_c = np.asarray(temp_c, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if temp_c.shape != measured.shape or temp_c.size == 0:
        raise ModelError("no transistor VBG to compare with")
    if not np.all(np.isfinite(measured)):
        raise ModelError("the transistor VBG holds a value that is not a number")
    error = vbg(temp_c, params) - measured
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), float(temp_c[worst]), float(error[worst])


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def string_sigma(unit_sigma, units):
    return unit_sigma / np.sqrt(units)


def mismatch_terms(temp_c, params, sigmas):
    """Sigma of VBG (V) from each named source, by the model's own sensitivities.

    sigmas: hbt_area (one unit's relative area sigma), rhigh (one unit's
    relative resistance sigma) and mirror (relative sigma of the M10:M11 ratio).
    """
    base = vbg(temp_c, params)
    spread = {
        "area10": string_sigma(sigmas["hbt_area"], HBT_UNITS),
        "area11": string_sigma(sigmas["hbt_area"], HBT_UNITS),
        "r11": string_sigma(sigmas["rhigh"], R11_UNITS),
        "r10": string_sigma(sigmas["rhigh"], R10_UNITS),
        "rdt": string_sigma(sigmas["rhigh"], RDT_UNITS),
        "rdb": string_sigma(sigmas["rhigh"], RDB_UNITS),
        "mirror": sigmas["mirror"],
    }
    effect = {}
    for key, sigma in spread.items():
        step = 1e-4
        slope = (vbg(temp_c, params, {key: step}) - vbg(temp_c, params, {key: -step})) / (2 * step)
        effect[key] = float(abs(slope * sigma))
    terms = {
        "npn13G2 area": float(np.hypot(effect["area10"], effect["area11"])),
        "rhigh units": float(np.sqrt(effect["r11"] ** 2 + effect["r10"] ** 2
                                     + effect["rdt"] ** 2 + effect["rdb"] ** 2)),
        "mirror units": effect["mirror"],
    }
    terms["total"] = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    terms["vbg"] = float(base)
    return terms


def sample(temp_c, params, sigmas, count, seed):
    """VBG of `count` mismatch samples, each unit drawn on its own."""
    rng = np.random.default_rng(seed)
    draw = {
        "area10": rng.normal(0, sigmas["hbt_area"], (count, HBT_UNITS)).mean(axis=1),
        "area11": rng.normal(0, sigmas["hbt_area"], (count, HBT_UNITS)).mean(axis=1),
        "r11": rng.normal(0, sigmas["rhigh"], (count, R11_UNITS)).mean(axis=1),
        "r10": rng.normal(0, sigmas["rhigh"], (count, R10_UNITS)).mean(axis=1),
        "rdt": rng.normal(0, sigmas["rhigh"], (count, RDT_UNITS)).mean(axis=1),
        "rdb": rng.normal(0, sigmas["rhigh"], (count, RDB_UNITS)).mean(axis=1),
        "mirror": rng.normal(0, sigmas["mirror"], count),
    }
    return vbg(np.full(count, float(temp_c)), params, draw)


def yield_fraction(values, nominal=1.2, tolerance=0.015):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no valid samples")
    inside = np.abs(values - nominal) <= tolerance * nominal
    return float(inside.mean())


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def fit_noise(frequency, density, top=1e4):
    """Fit S(f) = S_white + S_flicker/f^gamma (V^2/Hz) to the .noise density below `top`."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(density, dtype=float) ** 2
    keep = (frequency > 0) & (frequency <= top) & np.isfinite(psd)
    if keep.sum() < 4:
        raise ModelError("the noise sweep has too few points below its fit limit")
    f, s = frequency[keep], psd[keep]

    def residual(x):
        return np.log((np.exp(x[0]) + np.exp(x[1]) / f ** x[2]) / s)

    start = [np.log(s[-1]), np.log(s[0] * f[0]), 1.0]
    result = least_squares(residual, start, bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 2.0]))
    if not result.success:
        raise ModelError("the noise fit did not converge")
    white, flicker = np.exp(result.x[:2])
    gamma = float(result.x[2])
    return {"white": float(white), "flicker": float(flicker), "gamma": gamma,
            "corner_hz": float((flicker / white) ** (1.0 / gamma)),
            "fit_db": float(np.max(np.abs(result.fun)) * 10 / np.log(10))}


def integrated_noise(noise, low, high):
    """RMS of S_white + S_flicker/f^gamma from low to high (V)."""
    if not 0 < low < high:
        raise ModelError("the noise band must have 0 < low < high")
    gamma = noise.get("gamma", 1.0)
    if abs(gamma - 1.0) < 1e-9:
        flicker = noise["flicker"] * np.log(high / low)
    else:
        flicker = noise["flicker"] * (high ** (1 - gamma) - low ** (1 - gamma)) / (1 - gamma)
    return float(np.sqrt(noise["white"] * (high - low) + flicker))
