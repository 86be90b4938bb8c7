# ==============================================================================
# test_model.py -- the VBG model and its command testbench
# ==============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import huira_model as model  # noqa: E402
import fit_model  # noqa: E402

VG0 = 1.17
ETA = 3.5


def ideal_params(is_r=1e-17):
    """Ideal devices: unit ideality, no base current, no Early effect, flat resistors."""
    return {
        "hbt": {"n_r": 1.0, "tn": 0.0, "is_r": is_r, "vg0": VG0, "eta": ETA,
                "beta_r": 1e15, "xb": 0.0, "kb": 0.0, "i_r": 1e-8, "vaf": math.inf,
                "leak_0": -200.0, "leak_1": 0.0, "leak_2": 0.0},
        "rhigh": {"r_r": 18e3, "tc1": 0.0, "tc2": 0.0},
        "mirror": {"m_r": 4.0, "tm": 0.0, "km": 0.0, "sm": 0.0, "i_r": 1e-6},
        "follower": {"off_r": 0.0, "off_t": 0.0, "off_t2": 0.0},
    }


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_zero_tc_point_of_the_ideal_core():
    # with IC proportional to T, dVB/dT = 0 where VB = VG0 + (eta - 1) kT/q;
    # IS_r puts that point at 27 C
    vt = model.thermal_voltage(27.0)
    i10 = 4 * vt * math.log(4) / (2 * 18e3)
    vbe_r = VG0 + (ETA - 1) * vt - 12.5 * vt * math.log(4)
    params = ideal_params(is_r=i10 / (128 * math.exp(vbe_r / vt)))
    temps = np.linspace(-40.0, 105.0, 14501)
    result = model.core(temps, params)
    peak = int(np.argmax(result["vb"]))
    assert temps[peak] == pytest.approx(27.0, abs=0.02)
    expected = VG0 + (ETA - 1.0) * model.thermal_voltage(temps[peak])
    assert result["vb"][peak] == pytest.approx(expected, abs=2e-6)
    # the divider lifts it by 63/54 exactly, with no base current
    assert result["vbg"][peak] == pytest.approx(expected * 63 / 54, abs=3e-6)


def test_ptat_term_is_gain_times_vt_ln4():
    params = ideal_params()
    result = model.core(np.array([27.0]), params)
    vt = model.thermal_voltage(27.0)
    assert result["dvbe"][0] == pytest.approx(vt * math.log(4), rel=1e-9)
    # VE = (1 + 4)(R10/R11) dVBE = 12.5 dVBE
    assert result["ve"][0] == pytest.approx(12.5 * vt * math.log(4), rel=1e-9)
    assert result["i10"][0] / result["i11"][0] == pytest.approx(4.0, rel=1e-9)


def test_base_current_raises_vbg_through_rdt():
    params = ideal_params()
    params["hbt"]["beta_r"] = 500.0
    real = model.core(np.array([27.0]), params)
    rdt = 9 * 18e3
    # the bases draw (I10 + I11)/beta, about 10 nA, through RDT: 1.6 mV
    lift = real["vbg"][0] - real["vb"][0] * 63 / 54
    assert lift == pytest.approx((real["i10"][0] + real["i11"][0]) / 500.0 * rdt, rel=1e-9)
    assert 1.2e-3 < lift < 2.0e-3


def test_hbt_fit_recovers_its_own_equation():
    truth = ideal_params()["hbt"] | {"n_r": 1.02, "tn": 1.5e-4, "vg0": 1.12, "eta": 3.0,
                                     "is_r": 2e-17, "vaf": math.inf}
    temps = np.repeat(np.arange(-40.0, 106.0, 5.0), 40)
    current = np.tile(np.logspace(-8.5, -7, 40), 30)
    volts = model.vbe(temps, current, truth)
    fit = model.fit_hbt(temps, volts, current, current / 500.0)
    assert fit["n_r"] == pytest.approx(1.02, rel=1e-6)
    assert fit["vg0"] == pytest.approx(1.12, abs=1e-5)
    assert fit["eta"] == pytest.approx(3.0, abs=1e-3)
    assert fit["beta_r"] == pytest.approx(500.0, rel=1e-6)


def test_rhigh_fit_gives_back_its_coefficients():
    temps = np.arange(-40.0, 106.0, 5.0)
    ohms = 18e3 * (1 - 2.3e-3 * (temps - 27) + 2.1e-6 * (temps - 27) ** 2)
    fit = model.fit_rhigh(temps, ohms)
    assert fit["r_r"] == pytest.approx(18e3, rel=1e-9)
    assert fit["tc1"] == pytest.approx(-2.3e-3, rel=1e-6)
    assert fit["tc2"] == pytest.approx(2.1e-6, rel=1e-6)


def test_noise_integral_of_white_and_flicker():
    white = {"white": 1e-14, "flicker": 0.0}
    flicker = {"white": 0.0, "flicker": 1e-12}
    assert model.integrated_noise(white, 0.1, 10) == pytest.approx(math.sqrt(1e-14 * 9.9))
    assert model.integrated_noise(flicker, 0.1, 10) == pytest.approx(math.sqrt(1e-12 * math.log(100)))
    # 1/f^2 from 1 to 10 Hz integrates to S (1 - 1/10)
    steep = {"white": 0.0, "flicker": 1e-12, "gamma": 2.0}
    assert model.integrated_noise(steep, 1, 10) == pytest.approx(math.sqrt(1e-12 * 0.9))


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(-1, 3, 81)
    density = np.sqrt(1e-13 + 4e-11 / frequency ** 1.2)
    fit = model.fit_noise(frequency, density)
    assert fit["white"] == pytest.approx(1e-13, rel=1e-4)
    assert fit["flicker"] == pytest.approx(4e-11, rel=1e-4)
    assert fit["gamma"] == pytest.approx(1.2, abs=1e-5)
    assert fit["corner_hz"] == pytest.approx(400.0 ** (1 / 1.2), rel=1e-3)


def test_yield_counts_the_edges_of_1p5_percent():
    values = [1.2, 1.1821, 1.2179, 1.1819, 1.2181]
    assert model.yield_fraction(values) == pytest.approx(3 / 5)


def test_mismatch_terms_add_as_root_sum_of_squares():
    sigmas = {"hbt_area": 0.1, "rhigh": 0.004, "mirror": 0.002}
    terms = model.mismatch_terms(27.0, ideal_params(), sigmas)
    parts = [terms["npn13G2 area"], terms["rhigh units"], terms["mirror units"]]
    assert terms["total"] == pytest.approx(math.sqrt(sum(p * p for p in parts)))
    # a mirror error e moves VB by (R10/R11)(m ln m + 1 + m) + 1 + 1/ln m times
    # VT e (28.1 VT e for m = 4, through VE, VBE10 and I11), and VBG by 63/54 of it
    vt = model.thermal_voltage(27.0)
    gain = 2.5 * (4 * math.log(4) + 5) + 1 + 1 / math.log(4)
    assert terms["mirror units"] == pytest.approx(0.002 * vt * gain * 63 / 54, rel=1e-3)


def test_sampled_sigma_follows_the_terms():
    sigmas = {"hbt_area": 0.1, "rhigh": 0.004, "mirror": 0.002}
    terms = model.mismatch_terms(27.0, ideal_params(), sigmas)
    values = model.sample(27.0, ideal_params(), sigmas, 4000, seed=11)
    assert np.std(values) == pytest.approx(terms["total"], rel=0.05)


# ------------------------------------------------------------------------------
# Worst error, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_picks_the_largest_either_sign(order):
    params = ideal_params()
    temps = np.array([-40.0, 27.0, 105.0])[::order]
    clean = model.vbg(temps, params)
    low = clean + np.array([0.0, 0.5e-3, -1.5e-3])[::order]
    error, where, signed = model.worst_error(temps, low, params)
    assert error == pytest.approx(1.5e-3)
    assert where == 105.0
    assert signed == pytest.approx(1.5e-3)
    high = clean + np.array([2.0e-3, -0.5e-3, 1.0e-3])[::order]
    error, where, signed = model.worst_error(temps, high, params)
    assert error == pytest.approx(2.0e-3)
    assert where == -40.0
    assert signed == pytest.approx(-2.0e-3)


def test_worst_error_refuses_empty_or_nan():
    params = ideal_params()
    with pytest.raises(model.ModelError):
        model.worst_error([], [], params)
    with pytest.raises(model.ModelError):
        model.worst_error([27.0, 28.0], [1.2, float("nan")], params)


# ------------------------------------------------------------------------------
# Missing or garbled simulator output
# ------------------------------------------------------------------------------

def test_missing_wrdata_file_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        fit_model.columns(tmp_path / "vbg_up.dat", 1)
    assert stop.value.code == 1
    assert "was not written" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "27 1.19 28\n",                       # a column short
    "27 1.19\n28 nan\n",                  # not a number
    "27 1.19\ngarbage here\n",            # not numeric at all
])
def test_garbled_wrdata_file_fails(tmp_path, text):
    path = tmp_path / "vbg_up.dat"
    path.write_text(text)
    with pytest.raises(SystemExit):
        fit_model.columns(path, 1, rows=2)


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "rhigh.dat"
    path.write_text("-40 0.0213\n27 0.0183\n")
    with pytest.raises(SystemExit):
        fit_model.columns(path, 1, rows=30)


def test_empty_block_sweeps_fail():
    with pytest.raises(model.ModelError):
        model.fit_hbt([27.0], [0.6], [1e-12], [1e-15])
    with pytest.raises(model.ModelError):
        model.fit_noise([1.0, 2.0], [1e-7, 1e-7])
    with pytest.raises(model.ModelError):
        model.fit_mirror([27.0], [1e-6], [0.0], [3.97])


def test_mismatch_header_swaps_the_corner_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerMOShv.lib mos_tt\n"
                      ".lib /k/cornerRES.lib res_typ\n.lib /k/cornerHBT.lib hbt_typ\n.temp 27\n")
    text = fit_model.mismatch_header(str(header))
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerMOSlv.lib mos_tt\n" in text
    header.write_text("* nokit\n.lib /k/cornerMOShv.lib mos_tt\n")
    with pytest.raises(SystemExit):
        fit_model.mismatch_header(str(header))


def test_collector_leakage_raises_the_ratio():
    # the mirror supplies IL on both sides, so IC10/IC11 = m + (m - 1) IL/IC11
    params = ideal_params()
    params["hbt"]["leak_0"] = math.log(1e-11)
    result = model.core(np.array([27.0]), params)
    leak = 128 * 1e-11
    assert result["i10"][0] / result["i11"][0] == pytest.approx(4 + 3 * leak / result["i11"][0], rel=1e-6)
    assert result["dvbe"][0] > model.thermal_voltage(27.0) * math.log(4)


def test_line_moves_vbg_only_through_the_early_effect():
    params = ideal_params()
    flat = model.line(27.0, params, [0.0, 1e-3])
    assert flat[1] == pytest.approx(flat[0], abs=1e-12)
    # a higher N2 raises VCE11, so dVBE grows by VT dN2/(VAF + VCE11) and VB
    # by (12.5 + 1/ln 4) times that, through VE and through VBE10 at a larger
    # current; VCE11 is about 0.71 V
    params["hbt"]["vaf"] = 100.0
    moved = model.line(27.0, params, [0.0, 1e-3])
    rise = moved[1] - moved[0]
    vt = model.thermal_voltage(27.0)
    assert rise == pytest.approx(63 / 54 * (12.5 + 1 / math.log(4)) * vt * 1e-3 / 100.71, rel=0.005)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_band_rms_of_a_flat_density():
    sys.path.insert(0, str(ROOT / "model"))
    import records
    frequency = np.linspace(0.0, 100.0, 1001)
    density = np.full_like(frequency, 1e-7)
    assert records.band_rms(frequency, density, 10.0, 50.0) == pytest.approx(1e-7 * math.sqrt(40.0))
    with pytest.raises(model.ModelError):
        records.band_rms(frequency, density, 200.0, 300.0)


def test_missing_model_run_is_recorded_as_failed(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "model"))
    import records
    monkeypatch.setattr(records, "RUNS", tmp_path)
    monkeypatch.setattr(records, "ROOT", tmp_path)
    record, reason = records.load("tt")
    assert record is None
    assert "no model record" in reason
