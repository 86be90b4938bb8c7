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
rhigh bias feeds the pre-regulator and the LDO. The start-up holds the pass
gate in power-down, pulls PFB down after PD release until VL first reaches
its limit, kicks N1, VBG and VL, and takes the core out of its zero-current
state.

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
| PD   | input     | 1 = power-down     | VIL 0.3 VDD, VIH 0.7 VDD     |
| VBG  | output    | bandgap reference  | 1.2 V, gate loads to 2 pF    |
| VREG | output    | capless rail       | 1.2 V, 0 to 100 uA, 100 pF   |

## 2. Results

All figures below come from one whole run of `signoff run signoff/huira.toml -j 8`
on the cells and testbenches of this commit (2026-12-25, 5 min 55 s on 8
cores, 35 min 52 s of CPU time), named "whole run" in the table. The
fresh-clone CI run of `.ci/run` on the same sources gave exactly the same
values. Every figure is from the schematic, with estimated wire loads;
no layout is drawn yet. Where a row runs at several loads or temperatures, the
worst one is given with its condition. Rows that are missed are listed with
their reasons in signoff/pending, and the design review table in
doc/design_review.rst gives the figures behind each review finding.

| row | figure | tt | ss_cold | ff_hot | limit | met | source, run |
|---|---|---|---|---|---|---|---|
| vbg_typical | dc.vbg_v | 1.211 | – | – | 1.182 to 1.218 V | met | schematic, whole run |
| vbg_corners | dc.vbg_v | 1.211 | 1.212 | 1.216 | 1.164 to 1.236 V | met | schematic, whole run |
| rail_corners | dc.rail_error_pct | 1.075 | 1.128 | 1.508 | ≤ 3.0 % | met | schematic, whole run |
| vbg_tc | tempco.tc_ppm | 24.7 | 40.7 | 27.7 | ≤ 60 ppm/C | met | schematic, whole run |
| vbg_mismatch_sigma | mismatch.vbg_mv | 5.46 (σ, 30 samples) | – | – | ≤ 8.0 mV | met | schematic, whole run |
| vbg_line_reg | line.vbg_delta_mv | 0.001 | 0 | 0.005 | ≤ 1.0 mV | met | schematic, whole run |
| prereg_headroom | line.vdd_min_v | 2.80 | 2.80 | 2.80 | ≤ 2.95 V | met | schematic, whole run |
| vbg_psrr_100k | psrr.vbg_psrr_100k_db | 33.9 | 27.8 | 41.0 | ≥ 40 dB | **missed** (stretch) | schematic, whole run |
| iq | iq.idd_ua | 27.3 | – | – | ≤ 30 uA | met | schematic, whole run |
| pd_current | pd.idd_ua | 0.0045 (105 C) | 0.0047 (105 C) | 0.0047 (105 C) | ≤ 0.5 uA | met | schematic, whole run |
| wake_time | wake.t_ready_us | 8.44 | 21.3 | 4.65 | ≤ 20 us | **missed** | schematic, whole run |
| wake_vce_max | wake.vce_max_v | 1.345 | 1.422 | 1.660 | ≤ 1.5 V | **missed** | schematic, whole run |
| startup_vbg | startup.vbg_v | 1.211 | 1.212 | 1.216 | ≥ 1.164 V | met | schematic, whole run |
| startup_vce_max | startup.vce_max_v | 1.600 | 1.439 | 1.838 | ≤ 1.5 V | **missed** | schematic, whole run |
| load_undershoot | load.undershoot_mv | 29.0 | 31.2 | 25.0 | ≤ 150 mV | met | schematic, whole run |
| core_phase_margin | stab_core.phase_margin_deg | 66.1 | 62.3 | 74.3 | ≥ 45 deg | met | schematic, whole run |
| core_gain_margin | stab_core.gain_margin_db | 19.9 | 18.4 | 20.2 | ≥ 10 dB | met | schematic, whole run |
| prereg_phase_margin | stab_prereg.phase_margin_deg | 42.2 (100 uA) | 23.0 (100 uA) | 58.3 (100 uA) | ≥ 45 deg | **missed** | schematic, whole run |
| prereg_gain_margin | stab_prereg.gain_margin_db | -76.9 (0 uA) | -77.9 (0 uA) | -66.1 (100 uA) | ≥ 10 dB | **missed** | schematic, whole run |
| ldo_phase_margin | stab_ldo.phase_margin_deg | 69.4 (0 uA) | 74.0 (0 uA) | 64.5 (0 uA) | ≥ 45 deg | met | schematic, whole run |
| ldo_gain_margin | stab_ldo.gain_margin_db | 12.0 (100 uA) | 6.31 (100 uA) | 18.4 (100 uA) | ≥ 10 dB | **missed** | schematic, whole run |
| model_agreement | model.vbg_error_mv | – | – | – | ≤ 2.0 mV | not built | – |
| noise_0p1_10hz | model.noise_0p1_10hz_uvrms | – | – | – | ≤ 10 uVrms | not built (stretch) | – |

The run time of each testbench at each corner, as wall time in seconds during
that run with eight simulations side by side, is listed below. The mismatch
row runs 30 samples at tt, 7 to 19 s each. The whole run took 5 min 55 s on 8
cores, well inside the 30 minutes that CI aims at.

| testbench   | tt  | ss_cold | ff_hot |
|-------------|-----|---------|--------|
| dc          | 10  | 14      | 9      |
| tempco      | 51  | 40      | 52     |
| line        | 14  | 18      | 25     |
| psrr        | 31  | 24      | 16     |
| iq          | 9   | –       | –      |
| pd (-40 C, 105 C) | 39, 29 | 32, 51 | 30, 27 |
| wake        | 155 | 158     | 150    |
| startup     | 65  | 106     | 68     |
| load        | 44  | 46      | 45     |
| stab_core   | 27  | 27      | 25     |
| stab_prereg (0, 100 uA) | 29, 23 | 29, 40 | 26, 21 |
| stab_ldo (0, 100 uA)    | 30, 22 | 116, 31 | 20, 20 |

## 3. Use

Three commands drive the project.

| command      | what it does                                                                 |
|--------------|------------------------------------------------------------------------------|
| `make`       | builds the gm/ID tables, simulates the macro at tt and prints its main figures |
| `make check` | builds everything from source, runs `signoff run` whole on every configuration in signoff/, then the pytest tests |
| `make crossings` | runs each block's shortest testbench at the corner crossings and rewrites the tables of doc/crossings.rst |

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
| benches/  | one ngspice testbench per row of the limits                      |
| scripts/  | gm/ID table sweep and plot, HBT and resistor array generator    |
| signoff/  | sign-off configuration, the locked limits and the pending list; crossings/ holds the crossing corners, outside CI |
| doc/      | design review, design failures, corner crossings, gm/ID plot     |
| tests/    | pytest tests of the project's own Python                         |
