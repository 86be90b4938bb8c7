=========================
huira design review table
=========================

1. Findings of the architecture review
======================================

The architecture was reviewed against the specification before the circuit
was designed. Each finding below is listed under its number in that review,
with the fix as built in the schematic and the run that shows it. Every figure
in sections 1 and 2 is from the schematic, simulated by ``signoff run
signoff/huira.toml`` in the whole run of the first complete design, before the
pre-regulator and start-up of the design failures 2.5 and 2.6 and before the
core was drawn. The present figures of every row are in the README's results
table, and sections 3 and 4 point to them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 15 20

   * - #
     - failing case
     - severity
     - fix as built
     - testbench, corner
     - figure
   * - R1
     - VBG at the bases with a PTAT gain of 17.2 drifts by about 510 ppm/C
     - high
     - Core at the zero-TC point (VB near 1.02 V, 5 R10/R11 near 12.4), follower to VBG, rhigh divider 66/56 from VBG to the bases
     - tempco, dc at tt, ss_cold, ff_hot
     - tc_ppm 24.7, 40.7, 27.7 ppm/C; vbg_v 1.211, 1.212, 1.216 V
   * - R2
     - Minimum-width resistor units give 16.7 mV of mismatch sigma
     - high
     - R10, R11 and the divider from one 3.5u x 46u rhigh unit (161 um2), mirror units 16u x 10u, 128 HBT instances a side
     - mismatch, 30 samples at tt
     - vbg_mv sigma 5.46 mV
   * - R3
     - Two high-impedance stages before MP20 put poles in the right half plane
     - high
     - VFB pair on NMOS diodes mirrored onto GATE as pull-up (M25) and pull-down (M24), GATE the only integrating node, C_PFB with RZ. Still open: the LDO's 100 pF puts a pole pair on VL that makes the loop conditionally stable
     - stab_prereg at 0 and 100 uA, all corners
     - pending: gain margin -66.1 to -77.9 dB; phase margin 23.0 deg at ss_cold, 42.2 deg at tt (100 uA)
   * - R4
     - The OTA leaves saturation before the pass gate reaches VL - VSG at no load, at ff_hot
     - high
     - Input pair n-well on VDD, VL 2.17 to 2.22 V at the three corners
     - dc at ff_hot; stab_ldo at ff_hot, 0 uA
     - rail_error_pct 1.51 %; MP50 VSD - VDSAT 0.86 V (0.83 V at 100 uA)
   * - R5
     - A 3 uA bleed needs 33 pF of Cc and slews the rail for 19 us
     - high
     - Bleed of 18 units (9 uA at tt, 5.1 uA at ss_cold), pair 5u x 10u, Cc 3.75 pF with 118 kohm, tail boosted while starting
     - wake, stab_ldo, load at all corners
     - t_ready 8.4, 21.3 (pending), 4.6 us; LDO phase margin 64.5 to 122 deg, gain margin 6.3 dB at ss_cold 100 uA (pending); undershoot 29.0, 31.2, 25.0 mV
   * - R6
     - The wake-up budget set at typical is 20 to 24 us at ss_cold
     - medium
     - BOOST triples the LDO bias while starting; kick into N1 and VBG; start-up reference IB_SU never boosted
     - wake at ss_cold
     - first wake 10.0 us, second wake 21.3 us (pending)
   * - R7
     - hv PMOS collector clamps let VCE10 reach 1.57 to 1.68 V at ss_cold
     - medium
     - lv PMOS clamps 0.3u x 4u, well on the collector, towards VB
     - wake and startup at ss_cold
     - vce_max_v 1.42 V (wake), 1.44 V (startup); 1.66 V in wake and 1.60 to 1.84 V in startup at tt and ff_hot (pending)
   * - R8
     - Rail undershoot bound of 174 mV at ss_cold
     - medium
     - Bleed of at least 5 uA, MP50 200u x 0.5u in weak inversion, OTA out of slewing
     - load at ss_cold; stab_ldo at ss_cold, 0 uA
     - undershoot 31.2 mV; phase margin 74.0 deg, gain margin 25.8 dB
   * - R9
     - No compensation on the core loop, 39 deg at ff_hot
     - medium
     - 2 pF MIM on N1, follower bias from a copy of the core mirror
     - stab_core at ff_hot, 2 pF on VBG
     - phase margin 74.3 deg, gain margin 20.2 dB

2. Cases of the second review
=============================

A second reading of the plan found three cases, worked through below with
the same run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - case
     - failing case
     - fix as built
     - run and figure
   * - 1
     - A supply ramp with PD tied low leaves the pass gate unheld, and VL follows VDD
     - HOLD is the inverse of BUP, which a MIM capacitor holds low until the bias has charged it, so the gate is held from the first millivolt of VDD whatever the level of PD. The wake testbench ramps VDD in 10 us and in 200 us with PD low
     - wake, all corners: ready 2.3, 6.6, 1.9 us after VDD is valid (10 us ramp) and at once (200 us ramp); VCE at most 1.28 V in these ramps
   * - 2
     - The DC loop of the pre-regulator has positive feedback
     - M25 is mirrored onto GATE as the pull-up through M28 to M31 and M24 as the pull-down through M26 and M27, and the start-up pull-down is sized to overcome M25
     - line: VBG moves by at most 0.005 mV from 3.0 to 3.6 V; dc and wake settle at every corner
   * - 3
     - BOOST can raise the start-up reference above the core current, so start-up never ends
     - huira_startup has the IB_SU port, and BOOST scales only IB_LDO. The wake testbench voids its figures when BOOST is still high at the end of any wake-up
     - wake, all corners: BOOST low at the end of all four wake-ups, figures printed

3. Findings of a review run of the whole macro
==============================================

A review run of the whole macro on the schematic, before the pre-regulator
and start-up of the design failures 2.5 and 2.6 were built, found the cases
below. Each row gives the failing case, the fix as built and the run that
covers it. The figures are from the whole run named in the README's results
table, with the core extracted, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - #
     - failing case
     - fix as built
     - run and figure
   * - P1
     - The pre-regulator loop is conditionally stable: its phase passes -180 deg near 20 kHz at 77 dB, and a start-up or power-down release lowers the gain through that range, where the second wake at ss_cold chattered
     - The LDO's pole pair on VL damped by C_VL (84u x 84u), the DC path made weak (M24 and M25 at 2u x 20u, C_PFB 80u x 80u, its zero near 13 kHz), and the start-up carries VL to balance (design failures 2.5, 2.6)
     - stab_prereg at 0 and 100 uA, all corners: see prereg_phase_margin and prereg_gain_margin in the README; wake at ss_cold: see wake_time
   * - P2
     - With PD asserted for a short pulse in the middle of a wake-up, some HBT's VCE reached 1.54 to 1.61 V
     - HOLD discharges VL, N2 and the rail, the start-up pull-down acts on PFB and ends when the VL limiter first trips, and the wake testbench asserts PD for 1 us 4 us into a wake, for 1 us in the decay after a settled state, and for 5 us 4 us into a wake
     - wake, all corners: see wake_vce_max and wake_time in the README
   * - P3
     - One binding row is missed at one of the crossings that the specification's ranges allow
     - Each block's shortest testbench runs at three crossings (doc/crossings.rst, generated by scripts/crossings.py)
     - doc/crossings.rst, section 1.2
   * - P4
     - Over 99 samples of the seed 20261225 the mean was 1.2103 V, only 1.3 sigma below the +1.5 % edge, and one sample stopped with 'timestep too small' in Q10
     - The divider goes from 10/56 to 9/54 rhigh units, which centres VBG at tt near 1.199 V, and the mismatch transient holds a 10 ns maximum step
     - dc at tt: see vbg_typical; mismatch with 100 samples of the seed 20261225 (signoff sim signoff/huira.toml mismatch --samples 100 --seed 20261225, extracted core): all 100 samples run to the end (sample 612250004 gives 1190.5 mV), with a mean of 1199.06 mV and a sigma of 5.52 mV, from 1185.9 to 1210.3 mV, on the sources of commit 71a9400; the CI seed's 30 samples of the whole run are in the README
   * - P5
     - The supply current at ff_hot was 51.9 uA, because the LDO bleed and bias followed the rhigh master
     - The bleed is a fixed rppd string from the rail (4 x 55 kohm), so it follows VBG and the rppd sheet only; dc prints idd_ua at every corner. The OTA bias comes from a VGS-referenced source on rhigh and the master runs at half its former current (design failures 1.6)
     - dc: idd_ua 19.8, 13.0 and 33.8 uA at tt, ss_cold and ff_hot before 1.6; 18.06, 12.57 and 29.42 uA in the whole run named in the README, with 1.6 and the load-following tail of 3.5
   * - P6
     - With 50 pF instead of 100 pF at ss_cold, the 10 to 100 uA step undershot by 120 mV, the same weak LDO margin as the 6.3 dB gain margin
     - The damped VL of P1 raises the LDO's gain margin at ss_cold and 100 uA
     - stab_ldo at ss_cold, 100 uA: see ldo_gain_margin in the README; the 50 pF case was not rerun

4. Review of the changed pre-regulator, start-up and LDO bias
=============================================================

The change of 2.5 and 2.6 was reviewed before it was built, by a reader who
had no part in it and who was given only the specification and the changed
plan. Its findings, as they were acted on, are listed below with the run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - #
     - finding
     - fix as built
     - run and figure
   * - C1
     - A VL limiter that regulates the coarse start-up pull-down would be a second, conditionally stable loop
     - The limiter only clears a flag (FLAGB) that ends the pull-down, an on-off action and not a linear loop. While the core carries no current a weak PMOS sets the flag again, so the pull-down pauses and resumes at the limit; the first trip with the core carrying current ends it for the rest of the wake (design failures 2.7)
     - wake and startup, all corners: wake_time, wake_vce_max, startup_vce_max
   * - C2
     - The weak DC path cannot follow fast supply ramps
     - Two slew boosts onto PFB, off while the VFB pair is within a factor of two of balance
     - wake, ramps of 10, 30 and 200 us with PD low, all corners; line
   * - C3
     - BOOST must not fall before the limiter has tripped
     - BOOST falls only when the core carries current and FLAGB is cleared; the wake testbench voids its figures if BOOST is still high at the end of any wake
     - wake, all corners
   * - C4
     - A bleed and LDO bias derived from the rhigh master leaves iq above 30 uA at ff_hot
     - rppd bleed of about 220 kohm from the rail, and the OTA bias from a VGS-referenced source (design failures 1.6)
     - dc at ff_hot: idd_ua 33.8 uA before 1.6, 29.42 uA in the whole run named in the README
   * - C5
     - The VL kick could lift VCE of Q10 while the core has no current
     - Kicks into N1 and VBG stop once the core carries current; the VL kick runs only while the pull-down does
     - wake and startup: vce_max_v
   * - C6
     - A hard pull-up on PFB during HOLD couples VL up through C_PFB
     - HOLD pulls GATE alone, and PFB follows through RZ
     - wake, all corners: wake_vce_max
   * - C7
     - N2 and the rail must not be left charged when VL is discharged in HOLD
     - N2 and the rail are discharged with VL, the rail at eight times the VL current so that MP50 never conducts backwards
     - wake, all corners: wake_vce_max
   * - C8
     - A 72u x 72u C_VL leaves the LDO pair near Q = 0.5 at ss_cold
     - C_VL 84u x 84u
     - stab_prereg and stab_ldo at ss_cold
   * - C9
     - The weaker DC path lowers VBG's supply rejection at 100 kHz
     - None; the stretch row vbg_psrr_100k is printed and gates nothing
     - psrr, all corners: see vbg_psrr_100k in the README
   * - C10
     - The wake testbench with PD pulses may run long
     - The wake testbench keeps one 125 us run with three wakes and three ramps with PD low
     - wake run times in the README

5. Review of the changed bias and start-up
==========================================

The bias change of design failures 1.6 (the LDO's OTA biased from a
VGS-referenced source on rhigh, and the rhigh master halved) and the start-up
change of 2.7 (the limiter latched only once the core carries current, and the
LDO's pass gate held at VL while BOOST is high) were built first and reviewed
afterwards. The reader had no part in either change and was given only the
specification and a description of the changed plan. It worked each case by
hand and ran no simulation. Its findings are listed below with the run that
covers each, or the statement that none does. The figures named in the last
column are in the README's results table (whole run, extracted core) unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - finding
     - action
     - run
   * - B1
     - After a short PD pulse VBG sits near 0.5 V, so the limit is about 1.4 V while the core needs about 1.7 V on VL to conduct. The re-arm PMOS outweighs the timeout sink, so the start-up could lock out
     - None. The limit follows VBG, which the kicks raise, so VL follows it up
     - wake at all corners (1 us PD pulse from the settled state and 4 us into a wake): see wake_time. startup from the zero-current state, VBG at 0 V: see startup_vbg. A case with the core held off was not run
   * - B2
     - With the rail held until BOOST falls, the OTA's tail slews the pass gate at about 0.12 V/us, so the wake at ss_cold could exceed 20 us
     - None
     - wake at ss_cold: see wake_time
   * - B3
     - A short PD pulse resets the VGS-referenced source, and the weak seed alone would take some 27 us to restart it
     - None. The strong seed runs while BOOST is high
     - wake at all corners (PD pulses of 0.1 to 5 us): see wake_time. The sequence record sweeps the width from 0.1 to 10 us (huira sequences, section 2)
   * - B4
     - The supply current at ff_hot is about 29.7 uA, 1 % below 30 uA
     - None
     - dc at ff_hot: see dc.idd_ua
   * - B5
     - The VGS-referenced current spreads more at the crossings (0.12 to 0.21 uA by hand), and the plan's unit counts for IB_LDO and the tail did not add up
     - The tail is 16u/2u against a 2u/2u diode, eight times IB_LDO, which gives the 1.25 uA of the built cell at tt
     - dc, load and stab_ldo at the crossings (doc/crossings.rst). IB_LDO itself was not swept over temperature
   * - B6
     - With no hysteresis the limiter can chatter, and VL's overshoot could take a VCE to about 1.48 V
     - None
     - wake and startup at all corners: see wake_vce_max and startup_vce_max
   * - B7
     - A brief crossing of the core-current reference during chatter could latch the limiter early and repeat the slow wake
     - None
     - wake at all corners (PD pulse 4 us into a wake): see wake_time
   * - B8
     - Mismatch of the 0.16 uA chain is about 10 % (1 sigma), which slows the pass gate's slew
     - None
     - Not run: the mismatch testbench samples VBG only, and neither wake nor load was run with mismatch
   * - B9
     - The state of BOOST in power-down and reverse conduction of the pass device after a short pulse were not stated
     - None
     - pd at -40 C and 105 C at all corners: see pd_current. The sign of the pass device's current was not logged
   * - B10
     - LDO stability and the load step stay within their limits with the lower OTA gm
     - None
     - stab_ldo and load at all corners: see ldo_phase_margin, ldo_gain_margin and load_undershoot

6. Findings of the architecture review covered by the model
===========================================================

Two findings of the architecture review (section 1) name the model among the
runs that must show them closed. They are listed again below with the model's
runs. The model testbench runs in CI at every corner; the yield record is
made by ``make records`` (1000 model samples a corner, seed 20261225). The
figures are from the runs of ``make records`` on the sources of commit
c269a93, with the core extracted, and the README's results table gives those
of the whole run itself.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - #
     - failing case
     - what the model shows
     - run and figure
   * - R1
     - VBG at the bases with a PTAT gain of 17.2 drifts by about 510 ppm/C
     - The model, with the core at its zero-TC point (5 R10/R11 = 12.5, divider 9/54) and its parameters fitted from block runs, follows the transistor VBG over -40 to 105 C
     - model at tt, ss_cold, ff_hot: vbg_error_mv 0.31, 0.27, 0.76 mV (limit 2 mV), largest at 105 C at tt and ff_hot (design failures 7.3)
   * - R2
     - Minimum-width resistor units give 16.7 mV of mismatch sigma
     - The model's sigma, split by source with unit sigmas measured at the corner, is led by the npn13G2 area draw; the rhigh units and the mirror each give about 1.5 to 2.4 mV
     - model at tt: 5.19 (npn13G2), 1.90 (rhigh), 1.90 (mirror), 5.85 mV in all; yield record at tt, ss_cold, ff_hot: 99.8, 100.0, 97.8 % within 1.5 % of 1.2 V, sigma 5.95, 4.51, 7.49 mV

7. Cases found on the landed macro
==================================

Runs of the landed macro outside its testbenches found the cases below. Each
row gives the case, the action taken and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - case
     - action
     - run
   * - D1
     - PD at 0.3 VDD prevents start-up, PD at 0.7 VDD draws over 0.5 uA, and the worst wake omits a single wake after long power-down
     - Rail-to-rail PD levels and the omitted wake stated
     - None, documents only
   * - D2
     - After short PD pulses, fast ramps or brown-outs the pass gate fell to a stale PFB: VCE 1.72 V, wake-up 20.1 us
     - PFB held with GATE during HOLD (design failures 2.8)
     - wake and startup, every corner; make sequences
