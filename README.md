# huira

huira is a hard analog macro on IHP SG13G2. It contains a 1.2 V Brokaw bandgap
reference (VBG) and a capless 1.2 V rail (VREG, 0 to 100 uA with 100 pF),
both supplied from the 3.0 to 3.6 V I/O rail. It draws at most 30 uA, has a
power-down pin (PD) and wakes up within 20 us.

## 1. Design

A self-biased Brokaw core generates the bandgap voltage at the HBT bases
(about 1.02 V, the zero-TC point of npn13G2), and a follower with an rhigh
divider (9 over 54 units) lifts it to VBG. The core runs from a local supply
VL that a pre-regulator derives from VDD. The pre-regulator sets VL so that
the mirror node N2 sits at VBG, so both HBT collectors sit at VBG and the
Early effect drops out of VBG. Its DC path is kept weak and VL is damped by
C_VL, because the output LDO loads VL with a pole pair (design failures 2.5).
The output LDO regulates VREG to VBG from VL, with a fixed rppd bleed. A gated
rhigh master feeds the pre-regulator and the start-up, and the LDO's OTA is
biased from a VGS-referenced source on rhigh, whose current moves little over
the corners (design failures 1.6). The start-up holds the pass gate in
power-down, pulls PFB down after PD release until VL reaches its limit with
the core carrying current, kicks N1, VBG and VL, and takes the core out of its
zero-current state. PFB is held at VDD with the pass gate in power-down, so
that after a PD pulse of any width the wake starts from the state of a long
power-down (design failures 2.8). While it runs, the LDO's pass gate is held at VL, so the
rail rises only once VL is in place (design failures 2.7). The OTA's tail also
follows the load through a small copy of the pass device (design failures 3.5).

```
 VDD ─┬───────────────┬────────────────────────────────┬──────────────┐
      │               │                                │              │
  PD ─┤  huira_bias   ├─ IB_PRE, IB_LDO, IB_SU         │              │
      └───────────────┘                                │              │
      ┌───────────────┐  PFB   ┌───────────────┐  VL  ┌┴────────────┐ │
      │ huira_startup ├───────►│ huira_prereg  ├──┬──►│ huira_core  │ │
      │ sense, HOLD,  │◄── N2 ─┤ MP20, M24:M25,│◄─┼N2─┤ Q10, Q11,   │ │
      │ BOOST, kick   ├─ KICK ─┼───────────────┼──┼──►│ follower,   ├─┼─► VBG
      └───────────────┘        └───────────────┘  │   │ divider     │ │
                                                  │   └─────────────┘ │
                                                  │   ┌─────────────┐ │
                                                  └──►│ huira_ldo   ├─┴─► VREG
                                                      │ OTA, MP50   │
                                                      └─────────────┘
```

The pins are listed below.

| pin  | direction | function           | range                        |
|------|-----------|--------------------|------------------------------|
| VDD  | supply    | I/O rail           | 3.0 to 3.6 V                 |
| VSS  | ground    | substrate, return  | 0 V                          |
| PD   | input     | 1 = power-down     | rail to rail, low at VSS and high at VDD |
| VBG  | output    | bandgap reference  | 1.2 V, gate loads to 2 pF    |
| VREG | output    | capless rail       | 1.2 V, 0 to 100 uA, 100 pF   |

## 2. Results

All figures below come from one whole run of `make check` (`signoff run
signoff/huira.toml` and `signoff run signoff/huira_core.toml`), the one that
`.ci/run` made in a fresh clone of commit 91579ed on 2026-12-26, named "whole
run" in the tables.

The Brokaw core is drawn (layout/huira_core.py) and every row of the macro is
simulated with the core extracted by Magic; the other four blocks are
schematics with estimated wire loads. signoff's values.csv labels every
figure "schematic" even where the core is extracted, so the source column
below follows the run's own note instead. Where a row runs at several loads or
temperatures, the worst one is given with its condition. Every binding row is
met at tt, ss_cold and ff_hot, and the two stretch rows, which gate nothing,
are missed. signoff/pending holds two wake-up times that runs outside CI
miss: after slow supply ramps at the crossing ff_hot_wcs, and after a 100 us
brown-out to 1.5 V (below the table). The design review table in
doc/design_review.rst gives the figures behind each review finding, and the
datasheet (doc/datasheet.rst) gives every figure with its conditions, the
model's parameters at each corner, the rail capacitor's stable range and the
drawn core.

| row | figure | tt | ss_cold | ff_hot | limit | met | source, run |
|---|---|---|---|---|---|---|---|
| vbg_typical | dc.vbg_v | 1.199 | – | – | 1.182 to 1.218 V | met | extracted core, whole run |
| vbg_corners | dc.vbg_v | 1.199 | 1.200 | 1.203 | 1.164 to 1.236 V | met | extracted core, whole run |
| rail_corners | dc.rail_error_pct | 0.026 | 0.070 | 0.465 | ≤ 3 % | met | extracted core, whole run |
| vbg_tc | tempco.tc_ppm | 23.2 | 38.3 | 25.9 | ≤ 60 ppm/C | met | extracted core, whole run |
| vbg_mismatch_sigma | mismatch.vbg_mv | 5.04 (σ of 30 samples, mean 1198.64 mV) | – | – | ≤ 8 mV | met | extracted core, whole run |
| vbg_line_reg | line.vbg_delta_mv | 0 | 0 | 0.005 | ≤ 1 mV | met | extracted core, whole run |
| prereg_headroom | line.vdd_min_v | 2.800 | 2.800 | 2.800 | ≤ 2.95 V | met | extracted core, whole run |
| vbg_psrr_100k | psrr.vbg_psrr_100k_db | 13.4 | 11.0 | 17.0 | ≥ 40 dB | **missed** (stretch) | extracted core, whole run |
| iq | iq.idd_ua | 18.06 | – | – | ≤ 30 uA | met | extracted core, whole run |
| pd_current | pd.idd_ua | 0.0071 (temp=105) | 0.0063 (temp=105) | 0.0104 (temp=105) | ≤ 0.5 uA | met | extracted core, whole run |
| wake_time | wake.t_ready_us | 9.87 | 19.39 | 14.81 | ≤ 20 us | met | extracted core, whole run |
| wake_vce_max | wake.vce_max_v | 1.116 | 1.261 | 0.979 | ≤ 1.5 V | met | extracted core, whole run |
| startup_vbg | startup.vbg_v | 1.199 | 1.200 | 1.203 | ≥ 1.164 V | met | extracted core, whole run |
| startup_vce_max | startup.vce_max_v | 1.298 | 1.347 | 1.169 | ≤ 1.5 V | met | extracted core, whole run |
| load_undershoot | load.undershoot_mv | 88.9 | 85.3 | 93.6 | ≤ 150 mV | met | extracted core, whole run |
| core_phase_margin | stab_core.phase_margin_deg | 86.7 | 86.4 | 76.3 | ≥ 45 deg | met | extracted core, whole run |
| core_gain_margin | stab_core.gain_margin_db | 27.2 | 34.9 | 20.4 | ≥ 10 dB | met | extracted core, whole run |
| prereg_phase_margin | stab_prereg.phase_margin_deg | 70.2 (iload=100u) | 65.0 (iload=100u) | 77.5 (iload=100u) | ≥ 45 deg | met | extracted core, whole run |
| prereg_gain_margin | stab_prereg.gain_margin_db | 36.4 (iload=100u) | 35.7 (iload=100u) | 37.2 (iload=100u) | ≥ 10 dB | met | extracted core, whole run |
| ldo_phase_margin | stab_ldo.phase_margin_deg | 57.1 (iload=0) | 65.9 (iload=0) | 50.3 (iload=0) | ≥ 45 deg | met | extracted core, whole run |
| ldo_gain_margin | stab_ldo.gain_margin_db | 24.4 (iload=100u) | 21.7 (iload=100u) | 29.1 (iload=100u) | ≥ 10 dB | met | extracted core, whole run |
| model_agreement | model.vbg_error_mv | 0.311 | 0.270 | 0.755 | ≤ 2 mV | met | model against the extracted core, whole run |
| noise_0p1_10hz | model.noise_0p1_10hz_uvrms | 30.2 | 27.4 | 33.0 | ≤ 10 uVrms | **missed** (stretch) | model, an estimate from .noise of the macro with the extracted core, whole run |
| model.sigma_mv (the model's own sigma, no row) | model.sigma_mv | 5.85 | 4.43 | 7.36 | – | – | model, whole run |
| dc.idd_ua (supply current, no row) | dc.idd_ua | 18.06 | 12.57 | 29.42 | specification: at most 30 uA | met | extracted core, whole run |

wake.t_ready_us is the worst of the wake testbench's cases: a single wake
after a long power-down, PD pulses of 0.1 to 5 us from the settled state and
in a wake, with no load and with 100 uA, and supply ramps of 1 to 200 us
with PD held low. At ss_cold the worst is the 1 us ramp with no load
(19.39 us); a single wake after a long power-down takes 19.10 us there.

The sequence record (`make sequences`, doc/sequences.rst, sequence testbench
with the core extracted, outside CI, on the sources of commit 380eec2) runs
336 cases of PD pulses, supply ramps and brown-outs swept by count at tt,
ss_cold, ff_hot and ss_hot_lowv, with no load and with 100 uA. Its largest
VCE is 1.289 V, and every PD sequence and ramp wakes within 19.35 us. A
100 us brown-out to 1.5 V with no load misses the wake-up time at tt
(20.84 us) and at ss_hot_lowv (20.14 us); it stands in signoff/pending.

A longer mismatch run of another seed, `signoff sim signoff/huira.toml
mismatch --samples 100 --seed 20261225` (extracted core, outside CI, on the
sources of commit 71a9400), gave 100 of 100 samples with a sigma of 5.52 mV
and a mean of 1199.06 mV, from 1185.9 to 1210.3 mV. The CI seed's 30 samples
above lie from 1186.1 to 1206.3 mV, inside the 1.182 to 1.218 V box that the
untrimmed yield counts against. The same seed gave 7.23 mV on the sources of
commit c269a93, whose cells differ from these only by two added devices and
one resized device that are off at the operating point; the difference is taken
to come from the seed's draws falling on a different netlist, and no run
that separates the two was made.

The model's records (`make records`, doc/records.rst, model fitted from the
block runs of the model testbench, outside CI, on the sources of commit
c269a93) give an untrimmed yield of
99.8, 100.0 and 97.8 % at tt, ss_cold and ff_hot against VBG within 1.5 % of
1.2 V, over 1000 model samples a corner of the seed 20261225. They give
27.4 to 33.0 uVrms of VBG noise from 0.1 to 10 Hz and 154 to 189 uVrms from
0.1 Hz to 100 kHz, estimates from .noise. The model's sigma at tt is 5.85 mV,
against 5.04 mV from CI's 30 transistor samples and 5.52 mV from the 100
samples of the seed 20261225.

The drawn core is listed below, from `signoff run signoff/huira_core.toml`
(whole run) and the project's rule script scripts/layout_rules.py, which
`make build` runs.

| item | figure | source, run |
|---|---|---|
| area | 404 x 224 um, 90,653 um2 | drawn core, whole run |
| DRC (kit's KLayout deck) | 0 errors | drawn core, whole run |
| LVS (Magic, netgen) | match | drawn core, whole run |
| LU.b, worst N+ to tie distance | 8.25 um (limit 20 um) | drawn core, `make build` |
| M1.e, least space beside a wide Metal1 line | 1.100 um (limit 0.22 um) | drawn core, `make build` |
| Mn.e, least space beside a wide Metal2 to Metal5 line | 0.450 um (limit 0.24 um) | drawn core, `make build` |
| core_vbg (core alone, fed from VDD through 25 kohm), tt / ss_cold / ff_hot | 1.2006 / 1.1998 / 1.2082 V (limits 1.164 to 1.236 V), met | extracted core, whole run |

![drawn core](doc/huira_core_layout.png)

The corner crossings (ss at 3.0 V and -40 C with res and cap at bcs, ff at
3.6 V and 105 C with res and cap at wcs, ff at 3.0 V and 105 C, ss at 3.0 V
and 105 C with res, cap and hbt at wcs) are tabulated in doc/crossings.rst
with the command that made them (extracted core, outside CI, on the sources
of commit 380eec2). There the wake testbench misses the wake-up time at
ff_hot_wcs after supply ramps of 10 to 200 us with PD held low (29.41 us),
which stands in signoff/pending.

That `.ci/run` took 24 min 28 s of wall time and 153 min of CPU time (user)
on 8 cores, with nothing else running; signoff's spec check took 1092 s of it
and its faults check 292 s. huira and huira_core both ended SIGNOFF PASS, with
the two stretch rows printed as missed, all four planted faults were caught,
and the 95 pytest tests passed.

## 3. Use

The commands below drive the project.

| command      | what it does                                                                 |
|--------------|------------------------------------------------------------------------------|
| `make`       | builds the gm/ID tables, simulates the macro at tt and prints its main figures |
| `make check` | builds everything from source (gm/ID tables, the drawn core's GDS and its rule script), runs `signoff run` whole on every configuration in signoff/, then the pytest tests |
| `make plot-layout` | redraws doc/huira_core_layout.png from the GDS |
| `make crossings` | runs each block's shortest testbench at the corner crossings and rewrites the tables of doc/crossings.rst |
| `make cap-range` | runs the stab_ldo and load testbenches over a set of rail capacitors and rewrites doc/cap_range.rst, the stable range of the rail capacitor |
| `make records` | runs the model testbench at every corner and writes the model's records (doc/records.rst, doc/records/): the untrimmed yield over 1000 seeded model samples and the 0.1 Hz to 100 kHz noise of VBG |
| `make plots` | makes the records, reruns the testbenches behind the datasheet's curves and redraws doc/plots/ |
| `make sequences` | runs the sequence testbench over PD pulses, supply ramps and brown-outs swept by count at four corners and both loads, and rewrites doc/sequences.rst and doc/sequences.csv |

`make check` is the test command, and `.ci/run` installs what it needs and
calls it. The project needs `signoff` on the PATH, together with ngspice 45 and
the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` judges every row of the
specification's limits at tt, ss_cold and ff_hot. Its last line is its
verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failing item is listed in signoff/pending with its reason.

## 4. Layout of the repository

| folder    | contents                                                        |
|-----------|-----------------------------------------------------------------|
| cells/    | one hand-written SPICE subcircuit per block, and the top level  |
| benches/  | one ngspice testbench per row of the limits, sequence.sp, which runs one PD or supply sequence for `make sequences`, settled.py, which runs the DC, AC and loop-gain testbenches from a settled power-up, and fit_model.py, the model's command testbench |
| model/    | the Python model of VBG (huira_model.py) and its records (records.py) |
| layout/   | gdstk script of the drawn Brokaw core, and the kit PCell runner  |
| scripts/  | gm/ID table sweep and plot, HBT and resistor array generator, layout rule script and plot, corner crossings, rail capacitor range, sequence record, datasheet curves |
| signoff/  | sign-off configuration, the locked limits and the pending list; crossings/ holds the crossing corners and sequences/ the sequence record's configuration, both outside CI |
| doc/      | datasheet, design review, design failures, corner crossings, sequence record, rail capacitor range, model records, gm/ID, layout and datasheet plots |
| tests/    | pytest tests of the project's own Python                         |
