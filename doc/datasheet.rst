===============
huira datasheet
===============

1. Description
==============

huira is an always-on reference-and-regulator hard macro on IHP SG13G2. It
runs from the 3.0 to 3.6 V I/O rail and produces a 1.2 V bandgap reference
(VBG) and a capless 1.2 V rail (VREG) that supplies up to 100 uA into 100 pF.
It draws at most 30 uA, powers down when PD is asserted and is ready again
within 20 us of PD release.

A self-biased Brokaw core generates the bandgap voltage at the bases of two
arrays of identical npn13G2 transistors, Q10 and Q11, with 128 units each. The
core works at the zero-TC point of npn13G2, about 1.02 V at the bases. An
sg13_hv PMOS mirror of 16 x 10 um units sets the 4:1 current ratio that gives
the PTAT term, with two units in parallel for M10 and two in series for M11. A
compensated two-transistor sg13_hv follower (M14, M15) closes the core loop
and lifts the base voltage to VBG through an rhigh divider of 9 over 54
units. Its output transistor runs near 1 uA, and a 2 pF MIM capacitor on N1
sets the dominant pole of the core loop.

The core runs from a local supply VL, which the pre-regulator derives from
VDD through an sg13_hv PMOS pass device (MP20). The pre-regulator holds the
mirror node N2 at VBG, so both HBT collectors sit at VBG and the Early effect
drops out of VBG. It has an AC loop through C_PFB and a DC loop through the
VFB pair M24:M25. The DC loop is kept weak and VL is damped by C_VL (10.6 pF),
because the output LDO loads VL with a pole pair (huira design failures,
section 2.5).

The output LDO regulates VREG to VBG from VL. It is a five-transistor OTA with
a PMOS input pair that drives an sg13_hv PMOS pass device (MP50), compensated
by a 3.75 pF Miller capacitor in series with 118 kohm. A fixed bleed of
4 x 55 kohm of rppd from the rail keeps MP50 conducting with no external
load, and its current is part of the supply current. The OTA's tail also
follows the load through a 1/200 copy of the pass device.

The bias block buffers PD and contains a gated rhigh master of 5 Mohm, which
feeds the pre-regulator (IB_PRE) and the start-up reference (IB_SU). The OTA
is biased from a second source that holds the VGS of a weak-inversion NMOS
across 3.1 Mohm of rhigh, whose current moves little over the corners. The
start-up block compares the mirrored core current with a PMOS current
reference, and after PD release it brings VL up, takes the core out of its
zero-current state and then lets the rail rise (section 6).

The block diagram is shown below.

::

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

The five blocks are listed below. Each is a hand-written SPICE subcircuit,
and the top level (huira) only wires them.

=============  =============  ========================================================
block          cell           contents
=============  =============  ========================================================
core           huira_core     Q10 and Q11 (128 npn13G2 units each), mirror M10:M11,
                              follower M14:M15, divider, C1
pre-regulator  huira_prereg   pass device MP20, VFB pair M24:M25, C_PFB with RZ, C_VL,
                              slew boosts, hold
start-up       huira_startup  core current sense, HOLD, BOOST, VL limiter, kicks into
                              N1, VBG and VL
bias           huira_bias     PD buffer, gated rhigh master, VGS-referenced LDO bias
LDO            huira_ldo      five-transistor OTA, pass device MP50, Miller
                              compensation, rppd bleed
=============  =============  ========================================================

Only the core is drawn. The other four blocks exist as schematics with
estimated wire loads.

2. Pins
=======

The pins of the macro are listed below.

====  =========  =========================  ============================
pin   direction  function                   range
====  =========  =========================  ============================
VDD   supply     I/O rail                   3.0 to 3.6 V
VSS   ground     substrate and return       0 V
PD    input      power-down, asserted high  low at VSS, high at VDD
VBG   output     bandgap reference          1.2 V, gate loads up to 2 pF
VREG  output     capless rail               1.2 V, 0 to 100 uA, 100 pF
====  =========  =========================  ============================

PD has no internal pull-up or pull-down and must be driven from rail to
rail, low at VSS and high at VDD, as every testbench drives it through
1 kohm. Intermediate levels are not supported. PD held at 0.3 VDD keeps the
macro from starting, because PD drives the gates of the start-up's reset
switches directly, and from about 0.25 VDD they sink more than the current
that charges BUP, so HOLD stays high. PD at 0.7 VDD in power-down draws more
than the 0.5 uA limit, because the PMOS of the PD buffer conducts while its
input is below VDD.

VBG drives gate loads only. Every testbench loads it with 2 pF and no DC
current, and a DC load on VBG was not simulated.

3. Operating conditions
=======================

The macro is specified over the ranges below, which are those of the
specification.

============================  =======  ===  =======  ====
parameter                     min      typ  max      unit
============================  =======  ===  =======  ====
supply voltage (VDD)          3.0      3.3  3.6      V
temperature                   -40      27   105      C
rail load current (VREG)      0             100      uA
rail capacitor (VREG to VSS)  68       100  100      pF
VBG load, gates only                        2        pF
PD low level                  0             0        V
PD high level                 VDD           VDD      V
============================  =======  ===  =======  ====

The rail capacitor is the 100 pF of the specification, and every signoff
testbench uses exactly that value. Section 7 gives the runs behind the
stable range of 68 to 100 pF. The supply may ramp up with PD high or
low. The wake testbench ramps it in 1, 10, 30 and 200 us with PD held low
(section 6.2), and the sequence record in 1 us to 1 ms (section 6.4). At
the crossing ff_hot_wcs the wake-up after ramps of 10 to 200 us misses the
20 us (section 11.3).

The sg13_hv devices see up to 3.6 V of gate-source voltage at the top of the
supply range, because the PD buffer, the hold switches and the pass gates
swing from rail to rail. The SG13G2 process specification states 3.3 V for
these devices at 27 C. The kit's own I/O cell library uses the same devices
and is characterised at 3.6 V, and the macro relies on that rating.

4. Electrical characteristics
=============================

4.1 Corners and runs
--------------------

Two runs give most figures of this datasheet. The whole run is the one
named in the README's results table, made by ``make check`` (``signoff run
signoff/huira.toml`` and ``signoff run signoff/huira_core.toml``) at the
three corners of the specification's limits. The crossing run is the run
given in huira corner crossings, section 1.2, with its command::

   signoff sim signoff/crossings/huira_crossings.toml dc line stab_prereg startup stab_ldo load pd wake --corner ss_cold_bcs,ff_hot_wcs,ff_hot_lowv,ss_hot_lowv -j 6 --out build/sim/crossings

It runs each block's shortest testbench and the wake testbench at four
crossings of the specification's ranges, outside CI, on the sources of
commit 380eec2, whose cells are those of the whole run; the whole run adds
only a charge tolerance to the line testbench, which the crossing run ran
to the end without it. In both runs every testbench simulates the macro
with the Brokaw core extracted from its drawn layout and the other four
blocks as schematics. The values.csv of signoff labels every figure
"schematic", so the source given here follows the configuration instead.

The corners and crossings are defined in the table below. Typical is tt.

===========  ===  =======  =====  ===  ===  ===  ===================
corner       MOS  VDD (V)  T (C)  res  cap  hbt  used in
===========  ===  =======  =====  ===  ===  ===  ===================
tt           tt   3.3      27     typ  typ  typ  whole run (typical)
ss_cold      ss   3.0      -40    wcs  wcs  wcs  whole run
ff_hot       ff   3.6      105    bcs  bcs  bcs  whole run
ss_cold_bcs  ss   3.0      -40    bcs  bcs  wcs  crossing run
ff_hot_wcs   ff   3.6      105    wcs  wcs  bcs  crossing run
ff_hot_lowv  ff   3.0      105    bcs  bcs  bcs  crossing run
ss_hot_lowv  ss   3.0      105    wcs  wcs  wcs  crossing run
===========  ===  =======  =====  ===  ===  ===  ===================

4.2 Characteristics
-------------------

The table below gives every row of the specification's limits that the
transistors measure, except the loop margins, which are in section 8. Every
figure is from the extracted core. For each row, minimum and maximum are
taken over the three corners of the whole run and, on a second line, over
the crossings of the crossing run where the row was run there. The corner
that gives each extreme is named in parentheses. Figures that come from the
model (model_agreement and noise_0p1_10hz) are in section 9.

+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| parameter (row), unit          | run      | min             | typ     | max             | limit    | status |
+================================+==========+=================+=========+=================+==========+========+
| VBG at typical (vbg_typical),  | whole    |                 | 1.199   |                 | 1.182 to | met    |
| V                              | run      |                 |         |                 | 1.218    |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| VBG (vbg_corners), V           | whole    | 1.199 (tt)      | 1.199   | 1.203 (ff_hot)  | 1.164 to | met    |
|                                | run      |                 |         |                 | 1.236    |        |
|                                +----------+-----------------+---------+-----------------+----------+--------+
|                                | crossing | 1.182           |         | 1.212           | 1.164 to | met    |
|                                | run      | (ff_hot_wcs)    |         | (ss_cold_bcs)   | 1.236    |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| rail error from 1.2 V, no load | whole    | 0.026 (tt)      | 0.026   | 0.465 (ff_hot)  | <= 3     | met    |
| and 100 uA (rail_corners), %   | run      |                 |         |                 |          |        |
|                                +----------+-----------------+---------+-----------------+----------+--------+
|                                | crossing | 0.473           |         | 1.328           | <= 3     | met    |
|                                | run      | (ff_hot_lowv)   |         | (ff_hot_wcs)    |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| VBG temperature coefficient,   | whole    | 23.2 (tt)       | 23.2    | 38.3 (ss_cold)  | <= 60    | met    |
| box method, -40 to 105 C       | run      |                 |         |                 |          |        |
| (vbg_tc), ppm/C                |          |                 |         |                 |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| VBG mismatch sigma, untrimmed, | whole    |                 | 5.04    |                 | <= 8     | met    |
| 30 samples                     | run      |                 |         |                 |          |        |
| (vbg_mismatch_sigma), mV       |          |                 |         |                 |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| VBG change, VDD 3.0 to 3.6 V   | whole    | 0 (tt, ss_cold) | 0       | 0.005 (ff_hot)  | <= 1     | met    |
| (vbg_line_reg), mV             | run      |                 |         |                 |          |        |
|                                +----------+-----------------+---------+-----------------+----------+--------+
|                                | crossing | 0 (ss_cold_bcs) |         | 0.006           | <= 1     | met    |
|                                | run      |                 |         | (ff_hot_wcs)    |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| lowest VDD with VBG within 1   | whole    | 2.8 (all)       | 2.8     | 2.8 (all)       | <= 2.95  | met    |
| mV (prereg_headroom), V        | run      |                 |         |                 |          |        |
|                                +----------+-----------------+---------+-----------------+----------+--------+
|                                | crossing | 2.8 (all)       |         | 2.8 (all)       | <= 2.95  | met    |
|                                | run      |                 |         |                 |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| VBG supply rejection at 100    | whole    | 11.0 (ss_cold)  | 13.4    | 17.0 (ff_hot)   | >= 40,   | missed |
| kHz (vbg_psrr_100k), dB        | run      |                 |         |                 | stretch  |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| quiescent supply current, no   | whole    |                 | 18.06   |                 | <= 30    | met    |
| load, 3.3 V, 27 C (iq), uA     | run      |                 |         |                 |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| power-down supply current, -40 | whole    | 0.0033 (tt, -40 | 0.0071  | 0.0104 (ff_hot, | <= 0.5   | met    |
| and 105 C (pd_current), uA     | run      | C)              | (105 C) | 105 C)          |          |        |
|                                +----------+-----------------+---------+-----------------+----------+--------+
|                                | crossing | 0.0033          |         | 0.0104          | <= 0.5   | met    |
|                                | run      | (ss_cold_bcs,   |         | (ff_hot_wcs,    |          |        |
|                                |          | -40 C)          |         | 105 C)          |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| wake-up time, 100 pF           | whole    | 9.87 (tt)       | 9.87    | 19.39 (ss_cold) | <= 20    | met    |
| (wake_time), us                | run      |                 |         |                 |          |        |
|                                +----------+-----------------+---------+-----------------+----------+--------+
|                                | crossing | 15.06           |         | 29.41           | <= 20    | missed |
|                                | run      | (ff_hot_lowv)   |         | (ff_hot_wcs)    |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| largest HBT VCE, ramps, power- | whole    | 0.979 (ff_hot)  | 1.116   | 1.261 (ss_cold) | <= 1.5   | met    |
| down and wake-up               | run      |                 |         |                 |          |        |
| (wake_vce_max), V              +----------+-----------------+---------+-----------------+----------+--------+
|                                | crossing | 0.816           |         | 1.346           | <= 1.5   | met    |
|                                | run      | (ff_hot_wcs)    |         | (ss_cold_bcs)   |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| VBG reached from the zero-     | whole    | 1.199 (tt)      | 1.199   | 1.203 (ff_hot)  | >= 1.164 | met    |
| current state (startup_vbg), V | run      |                 |         |                 |          |        |
|                                +----------+-----------------+---------+-----------------+----------+--------+
|                                | crossing | 1.182           |         | 1.212           | >= 1.164 | met    |
|                                | run      | (ff_hot_wcs)    |         | (ss_cold_bcs)   |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| largest HBT VCE in start-up    | whole    | 1.169 (ff_hot)  | 1.298   | 1.347 (ss_cold) | <= 1.5   | met    |
| and brown-out                  | run      |                 |         |                 |          |        |
| (startup_vce_max), V           +----------+-----------------+---------+-----------------+----------+--------+
|                                | crossing | 1.129           |         | 1.424           | <= 1.5   | met    |
|                                | run      | (ss_hot_lowv)   |         | (ss_cold_bcs)   |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+
| rail undershoot, 10 to 100 uA  | whole    | 85.3 (ss_cold)  | 88.9    | 93.6 (ff_hot)   | <= 150   | met    |
| step, 5 us edges, 100 pF       | run      |                 |         |                 |          |        |
| (load_undershoot), mV          +----------+-----------------+---------+-----------------+----------+--------+
|                                | crossing | 68.0            |         | 129.5           | <= 150   | met    |
|                                | run      | (ss_cold_bcs)   |         | (ss_hot_lowv)   |          |        |
+--------------------------------+----------+-----------------+---------+-----------------+----------+--------+

The following notes apply to the table.

* The tempco, psrr, iq and mismatch testbenches were not run at the
  crossings. Rows that the limits give at typical alone (vbg_typical,
  vbg_mismatch_sigma, iq) are judged at tt only.
* The temperature coefficient is taken at each corner's process and supply
  with temperature swept from -40 to 105 C.
* The mismatch sigma is that of signoff's fixed seed, 30 samples at tt, with
  a mean of 1198.64 mV and samples from 1186.1 to 1206.3 mV. The
  specification states this row on the schematic, while the signoff testbench
  runs with the core extracted like every other testbench. A run of the
  schematic alone with the present design was not made. A longer run outside
  CI (``signoff sim signoff/huira.toml mismatch --samples 100 --seed
  20261225``, extracted core, on the sources of commit 71a9400, before the
  hold of PFB and the G1 discharge of section 6.1 were added) gave a sigma
  of 5.52 mV with a mean of 1199.06 mV over 100 samples, from 1185.9 to
  1210.3 mV. The same fixed seed gave 7.23 mV on the sources of commit
  c269a93, whose cells differ only by two added devices and one resized device
  that are off at the operating point (section 6.1); the difference is
  taken to come from the seed's draws falling on a different netlist, and
  no run that separates the two was made.
* The line testbench sweeps VDD from 3.6 V down to 2.8 V, so a headroom of
  2.8 V means that VBG stayed within 1 mV of its value at the corner's supply
  down to the end of the sweep.
* The supply rejection row is a stretch row, printed and missed
  (section 11.4).
* The power-down current is given at both ends of the temperature range.
  Its typical value is the larger of the two at tt.
* The wake-up time at the crossings is missed at ff_hot_wcs after supply
  ramps of 10 to 200 us with PD held low (section 6.2). The row stands in
  the pending list (section 11.3).

The curves below are drawn by ``make plots`` (scripts/plots.py) from its
own runs of the tempco, load and psrr testbenches (extracted core,
``signoff sim`` at each corner), which repeat those of the whole run.

.. image:: plots/vbg_temperature.png

.. image:: plots/load_step.png

.. image:: plots/psrr.png

5. Supply current
=================

The supply current is measured with no external load on VREG, after the
macro has woken and settled, as the mean over 5 us. It contains the core,
the bias, the pre-regulator, the OTA and the rail bleed. The specification
binds 30 uA at typical, 3.3 V and 27 C (row iq), and the dc testbench
prints the same figure at every corner without a row of its own. The iq
testbench runs at tt only, as its row does. The crossing run's figures are
read from the log of its dc testbench, because no row takes them.

===========  =======  =====  ==============  ==============  =====================================
corner       VDD (V)  T (C)  dc.idd_ua (uA)  iq.idd_ua (uA)  source, run
===========  =======  =====  ==============  ==============  =====================================
tt           3.3      27     18.06           18.06           extracted core, whole run
ss_cold      3.0      -40    12.57           not run         extracted core, whole run
ff_hot       3.6      105    29.42           not run         extracted core, whole run
ss_cold_bcs  3.0      -40    18.51           not run         extracted core, crossing run (dc log)
ff_hot_wcs   3.6      105    18.99           not run         extracted core, crossing run (dc log)
ff_hot_lowv  3.0      105    28.96           not run         extracted core, crossing run (dc log)
ss_hot_lowv  3.0      105    18.91           not run         extracted core, crossing run (dc log)
===========  =======  =====  ==============  ==============  =====================================

The power-down current is the supply current with PD high, at both ends of
the temperature range. The pd testbench enters power-down twice, once from
a supply ramp with PD high and once from the working state, and gives the
larger of the two 5 us means, each taken while the current is flat or
falling. The limit is 0.5 uA.

===========  =======  ==========  ==========  ============================
corner       VDD (V)  -40 C (uA)  105 C (uA)  source, run
===========  =======  ==========  ==========  ============================
tt           3.3      0.0033      0.0071      extracted core, whole run
ss_cold      3.0      0.0033      0.0063      extracted core, whole run
ff_hot       3.6      0.0034      0.0104      extracted core, whole run
ss_cold_bcs  3.0      0.0033      0.0063      extracted core, crossing run
ff_hot_wcs   3.6      0.0034      0.0104      extracted core, crossing run
ff_hot_lowv  3.0      0.0033      0.0091      extracted core, crossing run
ss_hot_lowv  3.0      0.0033      0.0063      extracted core, crossing run
===========  =======  ==========  ==========  ============================

G1, the gate node of the start-up's mirrors, is discharged in power-down
(section 6.1), so none of the transistors that mirror it conducts. The
runs before that change, with G1 left to float up, gave 0.02 to 0.29 uA.

6. Power-down and wake-up
=========================

6.1 Power-down sequence
-----------------------

PD is buffered in the bias block. Its effect on each block is listed below.

=============  ======================================  ======================================
block          with PD high (power-down)               after PD release
=============  ======================================  ======================================
bias           master switched off at the foot of its  master and IB_SU up first, IB_LDO
               string, mirror gate NB held at VSS,     seeded from the master while BOOST is
               VGS-referenced source held off          high
start-up       BUP and the sense node reset, so HOLD   HOLD falls once IB_SU has charged BUP,
               is high and BOOST low, G1 discharged    then pull-down, kicks and BOOST
pre-regulator  HOLD pulls GATE and PFB to VDD, so      PFB pulled down by the start-up until
               MP20 is off, and discharges VL and N2   VL reaches its limit, then the loop
               to VSS
core           no supply, VBG falls below 0.1 V        kicked out of its zero-current state
                                                       into N1 and VBG
LDO            no bias, VREG discharged by HOLD at     pass gate tied to VL while BOOST is
               eight times the VL discharge            high, then the rail rises to VBG
=============  ======================================  ======================================

HOLD is the inverse of BUP, a node that a MIM capacitor keeps low until the
start-up reference has charged it. The gate of MP20 is therefore held at VDD
from the first millivolt of a supply ramp, whatever the level of PD. PFB,
the node of C_PFB, is held at VDD with it, because the VL discharge would
otherwise drag it down through C_PFB, and the gate would fall back to it
through RZ at the release. After a PD pulse of any width, the pass gate and
PFB therefore start the wake from VDD, as after a long power-down. N2 is
discharged through a weak switch, so that the mirror does not drive N1 up
while VL is still falling, and the start-up's pull-down reference G1 is
discharged as well, so that the next wake begins without a pull-down spike.

After PD release the wake-up runs as follows. The start-up pulls PFB down,
so MP20 conducts and VL rises, while a VL kick keeps PFB from coupling VL
below ground through C_PFB. Kicks of 2 uA each into N1 and VBG take the core
out of its zero-current state. They stop once the mirrored core current
exceeds the start-up reference. A limiter ends the pull-down when VL reaches
VBG + VSG + about 0.1 V. While the core carries no current the pull-down
resumes whenever VL falls below that limit, so VL follows the limit up as VBG
rises. The first trip with the core carrying current ends the pull-down for
the rest of the wake. BOOST, which doubles the LDO's bias, falls once the
core carries current and the limiter has tripped. While BOOST is high the
LDO's pass gate is tied to VL, so the rail stays at 0 V and then rises at the
OTA's slew rate. A 12 nA timeout sink ends the pull-down after about 30 us
if the limiter never trips.

6.2 Wake-up time
----------------

The wake-up time runs from PD release until VBG is within 0.5 % and VREG
within 2 % of their final values, read as the last time that either leaves
its band. The final values are the means over the last 3 us of each window.
The rail carries 100 pF, and VBG carries 2 pF. The wake testbench drives PD
from a rail-to-rail source through 1 kohm with 10 ns edges and VDD through
10 ohm, and runs the cases below. Run 1 ramps VDD in 10 us with PD high and
makes three wakes: the first follows the ramp and has a 1 us PD pulse 4 us
after its release, the second follows a 1 us PD pulse from the settled
state, and the third has a 5 us PD pulse 4 us into a wake. Runs 2 (no load)
and 3 (100 uA from a mirror sink) hold PD high through a 10 us ramp and
release it at 20 us, a single wake after a long power-down, and then pulse
PD from the settled state for 0.1, 0.3, 1, 4.5 and 5 us, 35 us apart. Each
ready time counts from the last PD release. Five more runs ramp VDD in 1 us
(with no load and with 100 uA), 10, 30 and 200 us with PD held low and count
from VDD within 5 % of its final value. A wake in which BOOST is still high
at the end of its window voids the run. The figure t_ready_us is the worst
of the 20 cases, and the limit is 20 us.

The wake-up times of every case are given below, from the wake testbench's
log (extracted core, whole run).

=============================  ===============  =======  ============  ===========
case                           counted from     tt (us)  ss_cold (us)  ff_hot (us)
=============================  ===============  =======  ============  ===========
run 1, first wake              last PD release  8.36     18.34         7.05
run 1, second wake             PD release       9.53     18.24         7.03
run 1, third wake              last PD release  9.27     18.29         6.81
single wake, no load           PD release       8.88     19.10         6.87
PD pulses, no load             PD release       8.86 to  18.04 to      6.49 to
(0.1, 0.3, 1, 4.5, 5 us)                        9.51     18.32         7.05
single wake, 100 uA            PD release       8.45     15.52         6.50
PD pulses, 100 uA              PD release       9.52 to  16.15 to      5.74 to
(0.1, 0.3, 1, 4.5, 5 us)                        9.87     16.46         6.36
1 us ramp, PD low, 100 uA      VDD within 5 %   8.47     15.66         3.94
1 us ramp, PD low              VDD within 5 %   8.84     19.39         9.24
10 us ramp, PD low             VDD within 5 %   6.67     13.89         12.90
30 us ramp, PD low             VDD within 5 %   5.87     7.56          14.34
200 us ramp, PD low            VDD within 5 %   0        0             14.81
t_ready_us, worst case                          9.87     19.39         14.81
=============================  ===============  =======  ============  ===========

At ss_cold the wake-up leaves 0.6 us of the 20 us limit, after a 1 us ramp
with no load, and a single wake after a long power-down takes 19.10 us
(section 11.5). With the slow ramps the core is already running when VDD
comes within 5 %, which gives the 0 us of the 200 us ramp at tt and ss_cold.
At the crossing ff_hot_wcs the same testbench gives 24.1, 23.7 and 29.4 us
after the ramps of 10, 30 and 200 us and at most 9.7 us after every PD
release (crossing run). During a slow ramp the weak DC path of the
pre-regulator lags, N2 stands up to 180 mV above VBG, and once VDD stops the
error decays with the DC path's own time constant of about 10 us. That row
stands in the pending list (section 11.3). The wake testbench gives 15.64,
15.06 and 18.40 us at ss_cold_bcs, ff_hot_lowv and ss_hot_lowv (crossing
run).

A wake from the zero-current state with the supply already up is shown by
the startup testbench, in which VBG first reaches 1.164 V after 2.21 us at
tt, 4.37 us at ss_cold and 1.59 us at ff_hot with no load, and after 2.30,
4.33 and 1.33 us with 100 uA (extracted core, whole run).

The wake-up of the wake testbench at tt is drawn below (``make plots``, run
1 of the testbench, extracted core).

.. image:: plots/wake.png

6.3 Collector-emitter voltage
-----------------------------

The specification requires every HBT's collector-emitter voltage to stay
below 1.5 V, start-up included. Low-voltage PMOS clamps from each collector
towards the base node hold it there, and the pass gate and PFB held at VDD
until the start-up releases them keep VL from running far past its working
value before the core carries current (section 6.1). The largest VCE of Q10
and Q11 in each case is given below.

=========================================  ======  ===========  ==========  =========================
testbench, case                            tt (V)  ss_cold (V)  ff_hot (V)  source, run
=========================================  ======  ===========  ==========  =========================
wake, run 1 (ramp, three wakes)            0.936   1.104        0.795       extracted core, whole run
wake, run 2 (single wake, pulses, no       0.934   1.140        0.796       extracted core, whole run
load)
wake, run 3 (single wake, pulses, 100 uA)  0.932   1.138        0.784       extracted core, whole run
wake, 1 us ramp, PD low, 100 uA            0.894   1.127        0.670       extracted core, whole run
wake, 1 us ramp, PD low                    0.894   1.129        0.721       extracted core, whole run
wake, 10 us ramp, PD low                   0.974   1.180        0.897       extracted core, whole run
wake, 30 us ramp, PD low                   1.048   1.219        0.979       extracted core, whole run
wake, 200 us ramp, PD low                  1.116   1.261        0.853       extracted core, whole run
startup, zero-current state and brown-out  1.298   1.347        1.156       extracted core, whole run
to 0 V, no load
startup, the same, 100 uA                  1.273   1.317        1.169       extracted core, whole run
=========================================  ======  ===========  ==========  =========================

The startup testbench releases PD onto the zero-current state and at 100 us
browns the supply out to 0 V for 10 us with 1 us edges. At the crossings
the startup and wake testbenches give the figures below.

====================  ===============  ==============  ===============  ===============  ============================
testbench             ss_cold_bcs (V)  ff_hot_wcs (V)  ff_hot_lowv (V)  ss_hot_lowv (V)  source, run
====================  ===============  ==============  ===============  ===============  ============================
startup, largest VCE  1.424            1.156           1.156            1.129            extracted core, crossing run
wake, largest VCE     1.346            0.816           0.971            0.951            extracted core, crossing run
====================  ===============  ==============  ===============  ===============  ============================

6.4 Sequences
-------------

The sequence record (huira sequences, section 2; ``make sequences``,
sequence testbench, extracted core, outside CI, on the sources of commit
380eec2) runs the whole class of PD and supply sequences once per case,
over a grid set by counts: a single wake after a long power-down, PD pulses
of 0.1 to 10 us at evenly spaced moments from a wake's release to 12 us
after it and from the settled state, VDD ramps of 1 us to 1 ms with PD low,
and brown-outs to 0 V and to 1.5 V of 0.1 to 100 us with 1 us edges. It runs
336 cases at tt, ss_cold, ff_hot and ss_hot_lowv, with no load and with
100 uA. Its results are summarised below.

* The largest VCE is 1.289 V (ss_cold, a 100 us brown-out to 1.5 V), and
  1.147 V over the PD sequences. VL never falls more than 1 mV below VSS.
* Every PD sequence and every ramp wakes within 19.35 us, the longest at
  ss_cold with no load: 19.35 us after a 1 us ramp and 19.1 to 19.24 us for
  the single wake and for pulses at its release.
* A 100 us brown-out to 1.5 V with no load wakes in 20.84 us at tt and
  20.14 us at ss_hot_lowv, past the 20 us limit. Such a brown-out leaves
  MP20 fully on, the returning supply takes VL to 3.0 to 3.5 V and the rail
  to 2.0 V before the pre-regulator answers, and only the bleed brings the
  rail back. The case stands in the pending list (section 11.3).

7. Rail capacitor
=================

The LDO is compensated for 100 pF on VREG, the condition of every limit. Its
loop stays within 45 degrees of phase margin and 10 dB of gain margin, and
the 10 to 100 uA step within 150 mV of undershoot, at every corner and both
loads from 68 pF to 100 pF. The runs that bound this range are listed below,
from the rail capacitor record (``make cap-range``, one value a side outward
from 100 pF, extracted core, ``signoff sim`` with the rail capacitor as the
deck parameter creg, on the sources of commit a93356b, before the hold of
PFB and the G1 discharge of section 6.1, which act in power-down only).

======  ========  ======================  ======================  ==========  ===============================
C rail  corner    LDO, no load            LDO, 100 uA             undershoot  result
======  ========  ======================  ======================  ==========  ===============================
150 pF  tt        47.5 deg, 43.6 dB       80.8 deg, 27.8 dB       93.2 mV     met
150 pF  ss_cold   55.4 deg, 38.7 dB       94.2 deg, 25.2 dB       89.0 mV     met
150 pF  ff_hot    41.7 deg, 50.1 dB       66.8 deg, 32.5 dB       98.0 mV     phase margin missed, upper bound
100 pF  all       see section 8           see section 8           see 4.2     met (whole run)
68 pF   tt        66.6 deg, 36.9 dB       102.3 deg, 21.1 dB      84.7 mV     met
68 pF   ss_cold   76.3 deg, 31.9 dB       99.2 deg, 18.5 dB       82.4 mV     met
68 pF   ff_hot    59.0 deg, 43.3 dB       86.0 deg, 25.8 dB       89.3 mV     met
======  ========  ======================  ======================  ==========  ===============================

No value below 68 pF or between 100 pF and 150 pF was run, so the range may
be wider than stated. A smaller capacitor lowers the gain margin at 100 uA
(18.5 dB at 68 pF, ss_cold) and slightly lowers the undershoot. A larger one
lowers the phase margin with no load, which is least at ff_hot.

8. Loop margins
===============

Each loop is measured as a return ratio by Tian's method, from the
operating point of a settled 60 us power-up of the whole macro, with 100 pF
on the rail and 2 pF on VBG. The gain margin is the smallest over every
crossing of 180 degrees of lag. The phase of the pre-regulator's loop
crosses 180 degrees of lag twice at most corners and loads, both above its
unity-gain frequency. The core loop is measured with no rail load, and the
pre-regulator and LDO loops with no load and with 100 uA. The limits are
45 degrees of phase margin and 10 dB of gain margin.

The phase and gain margins at the three corners are given below (extracted
core, whole run).

+-----------------------+--------+-----------+-----------+------------+------------+
| loop (broken at)      | load   | tt        | ss_cold   | ff_hot     | limit      |
+=======================+========+===========+===========+============+============+
| core (follower output | none   | 86.7 deg, | 86.4 deg, | 76.3 deg,  | >= 45 deg, |
| VBGF)                 |        | 27.2 dB   | 34.9 dB   | 20.4 dB    | >= 10 dB   |
+-----------------------+--------+-----------+-----------+------------+------------+
| pre-regulator (pass   | 0      | 98.7 deg, | 91.7 deg, | 132.4 deg, | >= 45 deg, |
| gate, GATE to PG)     |        | 41.3 dB   | 41.4 dB   | 40.8 dB    | >= 10 dB   |
|                       +--------+-----------+-----------+------------+------------+
|                       | 100 uA | 70.2 deg, | 65.0 deg, | 77.5 deg,  | >= 45 deg, |
|                       |        | 36.4 dB   | 35.7 dB   | 37.2 dB    | >= 10 dB   |
+-----------------------+--------+-----------+-----------+------------+------------+
| LDO (rail to OTA      | 0      | 57.1 deg, | 65.9 deg, | 50.3 deg,  | >= 45 deg, |
| input, VREG to VFB)   |        | 40.1 dB   | 35.2 dB   | 46.6 dB    | >= 10 dB   |
|                       +--------+-----------+-----------+------------+------------+
|                       | 100 uA | 92.0 deg, | 97.4 deg, | 76.9 deg,  | >= 45 deg, |
|                       |        | 24.4 dB   | 21.7 dB   | 29.1 dB    | >= 10 dB   |
+-----------------------+--------+-----------+-----------+------------+------------+

The pre-regulator and LDO loops were also run at the crossings, with the
figures below (extracted core, crossing run).

+---------------+--------+-------------+------------+-------------+-------------+------------+
| loop          | load   | ss_cold_bcs | ff_hot_wcs | ff_hot_lowv | ss_hot_lowv | limit      |
+===============+========+=============+============+=============+=============+============+
| pre-regulator | 0      | 83.0 deg,   | 126.7 deg, | 132.7 deg,  | 123.4 deg,  | >= 45 deg, |
|               |        | 40.1 dB     | 42.4 dB    | 40.9 dB     | 43.1 dB     | >= 10 dB   |
|               +--------+-------------+------------+-------------+-------------+------------+
|               | 100 uA | 72.1 deg,   | 70.9 deg,  | 78.0 deg,   | 74.4 deg,   | >= 45 deg, |
|               |        | 35.4 dB     | 37.5 dB    | 37.4 dB     | 38.5 dB     | >= 10 dB   |
+---------------+--------+-------------+------------+-------------+-------------+------------+
| LDO           | 0      | 54.6 deg,   | 59.8 deg,  | 50.4 deg,   | 58.1 deg,   | >= 45 deg, |
|               |        | 38.4 dB     | 43.4 dB    | 46.7 dB     | 43.7 dB     | >= 10 dB   |
|               +--------+-------------+------------+-------------+-------------+------------+
|               | 100 uA | 88.2 deg,   | 93.6 deg,  | 76.8 deg,   | 91.9 deg,   | >= 45 deg, |
|               |        | 24.9 dB     | 24.5 dB    | 29.2 dB     | 25.2 dB     | >= 10 dB   |
+---------------+--------+-------------+------------+-------------+-------------+------------+

The LDO's pass device MP50 keeps 0.81 to 0.88 V of VSD above VDSAT at every
corner and load (stab_ldo log, extracted core, whole run).

The loop gains at tt are drawn below (``make plots``, stab_core,
stab_prereg and stab_ldo at tt, extracted core).

.. image:: plots/loop_gain.png

9. Model
========

9.1 Equations
-------------

The model (model/huira_model.py) states VBG as the Brokaw core's equations.
The unit counts (128 npn13G2 a side, R11 2, R10 5, RDT 9 and RDB 54 rhigh
units) and the 4:1 mirror are the design's own and are typed into it. Its
other parameters are fitted at each corner from block simulations, never
from the VBG curve that it is compared with.

::

   VBE   = n(T) VT ln(IC / (IS(T) A (1 + VCE/VAF)))
   IS(T) = IS_r exp((VG0 (1 - T/T_r) - eta VT ln(T/T_r)) / (n(T) VT))
   n(T)  = n_r (1 + tn (T - T_r)),   T_r = 27 C
   dVBE  = VBE10 - VBE11 = n VT ln(IC10/IC11 A11/A10 (1 + VCE11/VAF)/(1 + VCE10/VAF))
   IE11  = dVBE / R11,   IC10 = m (IC11 + IL) - IL
   VB    = VBE10 + (IE10 + IE11) R10
   VBG   = VB (RDT + RDB)/RDB + (IB10 + IB11) RDT

m is the mirror ratio as measured (over temperature, core current and
N1 - N2), IL the leakage of each 128-unit collector to the substrate, which
the mirror supplies on both sides, and IB the base currents, whose error the
divider passes to VBG through RDT. N2 is taken at VBG, where the
pre-regulator holds it, and N1 at VBG plus the follower's offset, so the
Early term that remains is the one of the two collectors' VCE difference.

9.2 Parameters
--------------

The model testbench (benches/fit_model.py, the command testbench ``model``)
runs six block simulations at each corner: the HBT unit over VBE and
temperature at VCE 0.75 V and 1.0 V with its substrate current at 1.2 V of
collector, the rhigh unit over temperature, the mirror of the core's own
devices over VL, temperature, three core currents and two N1 levels, the
follower with its bias and the divider at the core current of each
temperature, the pre-regulator cell with VBG from a source and the core's
mirror as its load over 3.0 to 3.6 V, and 300 mismatch copies of each unit
at the corner's temperature. The parameters fitted in the runs of ``make
records`` (extracted core for the macro, on the sources of commit c269a93)
are listed below.

=================================  ==========  ==========  ==========
parameter                          tt          ss_cold     ff_hot
=================================  ==========  ==========  ==========
n_r, ideality at 27 C              1.02357     1.02360     1.02357
tn (1/K)                           1.674e-4    1.668e-4    1.671e-4
VG0 (V)                            0.9475      0.9477      0.9476
eta                                6.741       6.733       6.738
IS_r of a unit (A)                 1.216e-17   9.002e-18   1.531e-17
beta at 15 nA and 27 C             497         299         828
VAF (V)                            198         199         197
fit of VBE, largest residual (mV)  0.217       0.219       0.219
rhigh unit at 27 C (ohm)           18338       22911       13765
rhigh tc1 (1/K), tc2 (1/K2)        -2.30e-3,   -2.30e-3,   -2.30e-3,
                                   2.1e-6      2.1e-6      2.1e-6
mirror ratio m at 1 uA, 27 C       3.96799     3.96818     3.96785
follower offset N1 - VBG at 27 C   3.20 mV     -2.67 mV    4.25 mV
current exponent of IC10 at 27 C   1.735       1.733       1.737
IC10, IC11 at the corner (uA)      3.94, 0.99  2.08, 0.52  8.04, 2.03
=================================  ==========  ==========  ==========

VG0 and eta are fitted together with the ideality's temperature
coefficient, so they are not the kit's band-gap and IS exponent; the three
together give VBE within 0.22 mV over 3 to 80 nA a unit and -40 to 105 C.
The measured mirror ratio is 0.8 % below 4 (M11 is two units in series,
which is not exactly one unit of twice the length). By the model's own
sensitivity that alone moves VBG by about -6 mV against an ideal 4:1.

9.3 Agreement
-------------

The model is compared with the transistor VBG of the whole macro (Brokaw
core extracted, other blocks schematic), swept from -40 to 105 C in steps of
1 C from a settled power-up. The row model_agreement allows 2 mV. The
largest difference lies at 105 C at tt and ff_hot, where the transistor
VBG rises faster than the model, and near -16 C at ss_cold.

==================================  =========  =========  =========  ========
figure                              tt         ss_cold    ff_hot     limit
==================================  =========  =========  =========  ========
model.vbg_error_mv, whole run       0.311      0.270      0.755      2 mV
model.vbg_error_mv, make records    0.311      0.271      0.758      2 mV
==================================  =========  =========  =========  ========

9.4 Line
--------

The model's only path from VDD to VBG is the offset N2 - VBG that the
pre-regulator leaves, which moves VCE11 and the mirror's drains. In the
pre-regulator block that offset moves by 4 to 8 uV over 3.0 to 3.6 V at
every corner, and the model's VBG by less than 0.1 uV (whole run). The transistors give line.vbg_delta_mv of 0, 0
and 0.005 mV at tt, ss_cold and ff_hot (section 4.2).

9.5 Mismatch and yield
----------------------

The model's sigma comes from unit sigmas that the testbench measures on 300
copies at the corner with the kit's mismatch sections: 9.8 % on one npn13G2
unit's current at a fixed VBE (the kit draws each instance's area), 0.41 %
on one rhigh unit and 0.19 to 0.25 % on the mirror ratio. The model's own
sensitivities turn them into the terms below.

======================  =======  =======  =======
sigma of VBG (mV)       tt       ss_cold  ff_hot
======================  =======  =======  =======
npn13G2 area            5.19     3.84     6.62
rhigh units             1.90     1.47     2.42
mirror units            1.90     1.65     2.12
total                   5.85     4.43     7.36
======================  =======  =======  =======

At tt the model gives 5.85 mV, against 5.04 mV over the 30 samples of CI's
seed and 5.52 mV over 100 samples of the seed 20261225 (section 4.2). The untrimmed yield record (``make records``, 1000 model
samples a corner, seed 20261225) against VBG within 1.5 % of 1.2 V gives
99.8 % at tt, 100.0 % at ss_cold and 97.8 % at ff_hot, with sample sigmas of
5.95, 4.51 and 7.49 mV.

.. image:: records/yield.png

9.6 Noise
---------

The noise density of VBG is an estimate from .noise of the whole macro,
a small-signal analysis about its operating point at the corner's
temperature. The model fits a white term and a 1/f^gamma term below 10 kHz. The
integrated noise from 0.1 to 10 Hz misses the stretch row noise_0p1_10hz
(at most 10 uVrms) at every corner. The figures below come from the runs
of ``make records``.

==========================================  =======  =======  =======
figure                                      tt       ss_cold  ff_hot
==========================================  =======  =======  =======
white density (nV/rtHz)                     560      607      483
gamma of the 1/f term                       1.15     1.15     1.15
corner frequency (Hz)                       268      196      413
0.1 to 10 Hz, model (uVrms)                 30.2     27.4     33.0
10 Hz to 1 kHz, model (uVrms)               27.7     27.2     28.0
0.1 Hz to 100 kHz, .noise density (uVrms)   178.5    188.8    154.0
==========================================  =======  =======  =======

.. image:: records/noise.png

10. Drawn core
==============

The Brokaw core is drawn by a gdstk script (layout/huira_core.py) from the
kit's own cells: npn13G2, sg13_hv and sg13_lv PMOS, sg13_hv NMOS, rhigh and
the MIM capacitor. The HBT and resistor units in the core's netlist are
typed out by scripts/core_arrays.py. Every signoff testbench of the macro
simulates the core as the netlist that Magic extracts from this layout. The
plot below is redrawn by ``make plot-layout``.

.. image:: huira_core_layout.png
   :alt: drawn Brokaw core of huira
   :width: 100%

The figures of the drawn core are given below. DRC, LVS, extraction and the
core testbench come from the huira_core configuration of the whole run. The
rule figures come from the project's own rule script, which ``make build``
runs on every build, and are the same on the sources of this datasheet.

=================================================  ===============================  =========================
item                                               figure                           source, run
=================================================  ===============================  =========================
outline                                            404 x 224 um (90,653 um2)        drawn core, whole run
DRC, the kit's KLayout deck                        0 errors                         drawn core, whole run
LVS                                                339 devices and 7 ports match    drawn core, whole run
extracted wiring                                   2520 fF, no wire resistance      drawn core, whole run
LU.b, worst N+ to substrate tie                    8.25 um (limit 20 um)            drawn core, make build
M1.e, space beside Metal1 wider than 0.3 um        1.100 um (limit 0.22 um)         drawn core, make build
Mn.e, space beside Metal2 to 5 wider than 0.39 um  0.450 um (limit 0.24 um)         drawn core, make build
M1.f and Mn.f, lines of 10 um and wider            none within 6 um (limit 0.6 um)  drawn core, make build
TM2.bR, TopMetal2 wider than 5 um                  no such line                     drawn core, make build
core_vbg, core alone, tt / ss_cold / ff_hot        1.2006 / 1.1998 / 1.2082 V       extracted core, whole run
                                                   (1.164 to 1.236 V)
=================================================  ===============================  =========================

The kit's DRC deck ran without its density and antenna rules, which signoff
does not run on this cell. The core testbench feeds the core alone from the
corner's VDD through a divider (0.75 VDD behind 25 kohm) with 2 pF on VBG.
The core alone is sensitive to its supply, because the mirror's drains are
balanced only when N2 sits at VBG, which the pre-regulator ensures in the
macro. With VL at 2.52 V at ff_hot the same testbench gave 1.2537 V, outside
the row (huira design failures, section 6.3).

The matched devices are placed as listed below.

==================  ===============================================================
devices             arrangement
==================  ===============================================================
Q10, Q11            16 x 16 units, rows in the order Q10, Q11, Q11, Q10 and the two
                    halves of every row swapped, so both share one centroid
HBT dummies         one ring of dummy units around the array (18 x 18 places),
                    inside a contacted substrate tie ring
M10, M11            one row DM1, M10a, M11a, M11b, M10b, DM2, symmetric about its
                    centre with a dummy at each end
R11, R10, RDT, RDB  70 rhigh units of 3.5 x 46 um in one row, the units of each
                    string spread evenly along it, two dummies at each end
C1                  one 36 x 36 um MIM capacitor on N1
==================  ===============================================================

The kit's npn13G2 cell has a substrate ring without contacts. The ring is
contacted at every column boundary and strapped to the tie ring, so that
every N+ area lies within 8.25 um of a tie.

11. Verification status
=======================

11.1 In CI
----------

CI runs ``.ci/run`` in a fresh clone, which calls ``make check``. Its steps
and their results in the whole run are listed below.

===================================  =====================================  =======================
step                                 what it does                           result in the whole run
===================================  =====================================  =======================
make build                           gm/ID tables, core array check, drawn  rules met
                                     core GDS, layout rule script
signoff run signoff/huira.toml       14 testbenches at tt, ss_cold and      SIGNOFF PASS, 21 of 21
                                     ff_hot, the model among them, core     rows met, all three
                                     extracted, planted faults              faults caught
                                     vfb_pair_swapped, r10_unit_missing
                                     and pfb_hold_missing
signoff run signoff/huira_core.toml  DRC, LVS, extraction and the core      SIGNOFF PASS, fault
                                     testbench at three corners, planted    caught by LVS
                                     fault hbt_collector_bus
pytest                               tests of the gm/ID, layout rule,       95 tests, all passed
                                     settling, rail capacitor, crossing
                                     and sequence scripts and the model,
                                     and of the model's records
===================================  =====================================  =======================

``make check`` judges every row at tt, ss_cold and ff_hot, pd_current at
-40 and 105 C, and the pre-regulator and LDO margins at 0 and 100 uA. The
planted fault r10_unit_missing types R10 with four units instead of five in
the core's unit table, which the netlist and the layout both read, so LVS
cannot see it; the model, which keeps five, then differs from the
transistors by 134 mV. The planted fault pfb_hold_missing leaves out the
hold of PFB in power-down (section 6.1), and the brown-out of the startup
testbench then takes VCE past 1.5 V. Both configurations ended SIGNOFF PASS, and the
stretch rows vbg_psrr_100k and noise_0p1_10hz are printed as missed.

11.2 Outside CI
---------------

The following were run outside CI, and their figures are given above with
their commands:

* the corner crossings (``make crossings``), in sections 4, 5, 6 and 8
* the sequence record (``make sequences``), in section 6.4
* the 100-sample mismatch run of the seed 20261225, in section 4.2
* the rail capacitor record (``make cap-range``), in section 7
* the model's yield and noise records (``make records``), in section 9
* the curves of this datasheet (``make plots``)

The following were not run:

* the tempco, psrr, stab_core, iq and mismatch testbenches at the
  crossings, and the iq testbench at ss_cold and ff_hot
* the mismatch sigma on the schematic, which the specification names
* a wake with the core held off after a short PD pulse (huira design
  review table, section 5, B1); the sweep of the PD pulse width that B3
  asks for is in the sequence record
* the wake and load testbenches with mismatch, and a sweep of the LDO bias
  over temperature (huira design review table, section 5, B8 and B5)
* a log of the sign of the pass device's current after a short PD pulse
  (huira design review table, section 5, B9)
* the load step with 50 pF on the rail (huira design review table,
  section 3, P6)
* a DC load on VBG
* the density and antenna rules on the drawn core

11.3 Pending items
------------------

A release is not cut while any item stands in the pending list
(signoff/pending), which CI prints. In the whole run every binding row is
met at tt, ss_cold and ff_hot, and all four planted faults are caught. The
list holds two wake-up times that runs outside CI miss:

* huira_crossings:spec:wake_time, 29.41 us at the crossing ff_hot_wcs
  after supply ramps of 10 to 200 us with PD held low (crossing run; cause
  in section 6.2).
* huira_sequences:brownout_1v5, 20.84 us at tt and 20.14 us at ss_hot_lowv
  with no load after a 100 us brown-out to 1.5 V (sequence record; cause in
  section 6.4).

No attempt at either has been recorded yet.

11.4 Missed stretch rows
------------------------

The stretch row vbg_psrr_100k asks for at least 40 dB of VBG supply
rejection at 100 kHz. It gave 13.4, 11.0 and 17.0 dB at tt, ss_cold and
ff_hot (extracted core, whole run) and is missed. The weak DC loop of the
pre-regulator, which keeps that loop unconditionally stable with the LDO
attached, lowered the rejection from the 28 to 41 dB of the earlier,
conditionally stable design (huira design failures, section 5.1).

The stretch row noise_0p1_10hz asks for at most 10 uVrms of VBG noise from
0.1 to 10 Hz, from the model. It gave 30.2, 27.4 and 33.0 uVrms (model fitted
to .noise of the macro with the extracted core, whole run) and is missed
(huira design failures, section 7.4). Both rows are printed and gate
nothing.

11.5 Thin margins
-----------------

The figures below meet their limits with little to spare.

========================================  ========  =======  ===============  ============================
figure                                    value     limit    margin           source, run
========================================  ========  =======  ===============  ============================
dc.idd_ua at ff_hot                       29.42 uA  30 uA    0.58 uA (1.9 %)  extracted core, whole run
wake_time at ss_cold, 1 us ramp           19.39 us  20 us    0.61 us          extracted core, whole run
wake_time at ss_cold, single wake         19.10 us  20 us    0.90 us          extracted core, whole run
ldo_phase_margin at ff_hot, no load       50.3 deg  45 deg   5.3 deg          extracted core, whole run
ldo_phase_margin at ff_hot_lowv, no load  50.4 deg  45 deg   5.4 deg          extracted core, crossing run
dc.vbg_v and startup_vbg at ff_hot_wcs    1.182 V   1.164 V  18 mV            extracted core, crossing run
load_undershoot at ss_hot_lowv            129.5 mV  150 mV   20.5 mV          extracted core, crossing run
startup_vce_max at ss_cold_bcs            1.424 V   1.5 V    76 mV            extracted core, crossing run
========================================  ========  =======  ===============  ============================

The supply current at ff_hot is not a row of its own, but the specification
limits the macro to 30 uA and the dc testbench shows that ff_hot comes
closest. The wake-up at ss_cold runs the whole start-up at the lowest bias
currents; the sequence record's longest PD sequence there took 19.24 us
(section 6.4). The least VBG margin is at the crossing ff_hot_wcs, where
rhigh at wcs lowers the core current and with it VBE.
