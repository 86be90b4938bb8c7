===============================
huira design failures
===============================

Each failure met while the schematic was built is kept here with its cause
and its fix. Figures are from schematic simulations in ngspice 45 with the
IHP SG13G2 models, at the corner named.

1. Bias and start-up
====================

1.1 Slow bias start
-------------------

The bias master took several microseconds to reach its current after PD was
released, which alone used a third of the wake-up budget at ss_cold. The cause
was the gate capacitance of wide mirror units on the 1 uA master node. The
mirror units were shrunk to W/L = 1u/4u, and every output is now a number of
such units.

1.2 Kick into N1 alone left VBG slewing
---------------------------------------

With the start-up current injected into N1 only, the core turned on, but VBG
rose only at the rate that M16 could charge the 2 pF gate load, and the start-up
ended before VBG was near 1.2 V. The follower can only sink, so VBG now gets
its own 2 uA kick (KICKV) for as long as BOOST is asserted.

1.3 Follower offset and clamp leakage
-------------------------------------

N1 and N2 differed by 20 mV at tt because the follower M14 and M15 ran at
unequal current density, which moves VBG through the Early effect of Q10.
M14 and M15 were resized so that N1 stays within 5 mV of N2 (1 mV at
ff_hot). The collector clamps first drew 42 nA at ff_hot, enough to shift
VBG by 2 mV. They were lengthened to L = 4 um.

1.4 Power-up with PD low
------------------------

Only PD high asserted HOLD, so a supply ramp with PD tied low left the pass
gate free and VL could follow VDD. HOLD is now the inverse of BUP, a node that
a MIM capacitor keeps low until the bias current has charged it, so the pass
gate is held at VDD from the first millivolt of the ramp whatever the level
of PD. The wake testbench ramps VDD in 10 us and in 200 us with PD low.

1.5 Start-up reference under BOOST
----------------------------------

A boosted start-up reference could rise above the core current at ss_cold, so
the start-up would never end. IB_SU is a separate output of huira_bias that
BOOST does not scale, and the wake testbench voids its figures when BOOST is
still asserted at the end of any wake-up.

1.6 Supply current at ff_hot
----------------------------

The dc testbench drew 33.8 uA at ff_hot (19.8 uA at tt, 13.0 uA at
ss_cold) in the whole run with the core extracted, against the
specification's 30 uA. The core's own 16.5 uA from VL
follows VT over rhigh and was left alone. The spread was in the bias. The
master, (VDD - VGS) over 2.5 Mohm of rhigh, ran 0.56, 0.93 and 1.65 uA at
ss_cold, tt and ff_hot, because the rhigh sheet is 25 % low at bcs and falls
by a further 17 % at 105 C. Five master units came from VDD, 8.3 uA at
ff_hot, namely the master itself, the OTA's diode (one) and tail (two),
IB_PRE (a half) and IB_SU with its start-up copy (a half).

The OTA bias now comes from a second source in huira_bias, which holds the
VGS of a wide NMOS in weak inversion (XMF1, 20u x 1u) across 3.1 Mohm of
rhigh. VGS falls at ff and with temperature about as fast as rhigh does, so
IB_LDO is 0.15, 0.16 and 0.17 uA at ss_cold, tt and ff_hot. The OTA's diode
is half a unit on it and its tail four units (1.25 uA at tt). The source is
seeded from the start-up reference into FY, so the zero-current state is no
operating point, and from the master into FZ while BOOST is high, so it is
up within a microsecond of a wake. The master is 5 Mohm at the same current
density in its diode, so IB_SU is unchanged, and IB_PRE is half the master
(0.25 uA at tt). The rppd bleed is unchanged.

With the core extracted, signoff sim dc gives 29.15 uA at ff_hot, 17.85 uA at
tt and 12.41 uA at ss_cold. The other rows that the change can move were rerun
one bench at a time at tt, ss_cold and ff_hot:

.. list-table::
   :header-rows: 1

   * - row, bench
     - tt
     - ss_cold
     - ff_hot
     - before (whole run)
   * - ldo_phase_margin, stab_ldo (no load)
     - 57.8 deg
     - 66.2 deg
     - 51.5 deg
     - 56.0, 66.3, 46.2 deg
   * - load_undershoot, load
     - 108.0 mV
     - 106.0 mV
     - 112.7 mV
     - 93.0, 105.2, 81.9 mV
   * - wake_time, wake
     - 14.4 us
     - 23.6 us (missed)
     - 15.0 us
     - 15.7, 23.0, 14.8 us
   * - prereg_phase_margin, stab_prereg (100 uA)
     - 73.0 deg
     - 66.0 deg
     - 81.2 deg
     - 71.7, 66.0, 77.8 deg
   * - startup_vbg and startup_vce_max, startup
     - 1.199 V, 1.307 V
     - 1.200 V, 1.199 V
     - 1.203 V, 1.156 V
     - 1.199, 1.200, 1.203 V; 1.308, 1.243, 1.156 V
   * - iq, iq
     - 17.8 uA
     - --
     - --
     - 19.8 uA
   * - pd_current, pd (worst temperature)
     - 0.12 uA
     - 0.25 uA
     - 0.03 uA
     - 0.12, 0.245, 0.030 uA
   * - vbg_line_reg and prereg_headroom, line
     - not run
     - 0 mV, 2.8 V
     - 0.005 mV, 2.8 V
     - 0, 0, 0.005 mV; 2.8 V
   * - core_phase_margin and core_gain_margin, stab_core
     - 86.2 deg, 26.9 dB
     - 86.5 deg, 34.6 dB
     - 76.4 deg, 20.4 dB
     - 88.7, 86.3, 75.7 deg; 30.1, 34.5, 21.0 dB
   * - vbg_tc, tempco
     - 23.2 ppm/C
     - not run
     - not run
     - 23.2, 38.3, 25.9 ppm/C

Psrr and mismatch were not rerun, nor line at tt and tempco at ss_cold and
ff_hot. The lower OTA tail at ff_hot costs undershoot there, and the wake at
ss_cold, already missed (5.1), moved as the table shows.

Three attempts led here:

* Attempt 1, dropped: the same source with XMF1 40u x 4u and its three
  IB_LDO copies on FX, a 10 Mohm master and a 1.5 uA tail. dc at ff_hot
  stopped at 28 us with 'timestep too small' in the core's HBTs, while the
  source relaxed with a period near 8 us (FX between 0.07 and 0.49 V),
  because FX carried about 3 pF of gates.
* Attempt 2, dropped: XMF1 20u x 1u with the copies on a separate diode
  (FD), 0.1 pF on FY and a 1.2 uA tail. dc gave 29.40, 18.19 and 12.79 uA at
  ff_hot, tt and ss_cold, and stab_ldo at ff_hot 49.1 deg with no load. But
  the master's node NB came up 1.5 us later after PD release at tt, from the
  capacitance of the 10 Mohm string and the 128 um2 of gates of a weak seed
  on NB, and BUP with it.
* Attempt 3, kept: the 5 Mohm master with its switch at the foot of the
  string, which stays at VDD in power-down, and the seeds above. Its first
  version took the strong seed as a quarter of the master, which left the
  OTA without bias for 2.5 us of a wake at ss_cold. The pass gate stayed
  low, the rail loaded VL, and at ss_cold the first wake took 24.3 us and
  the 10 us ramp with PD low 24.3 us (23.0 and 21.5 us before). A full copy
  of the master brought the first wake to 23.7 us. The weak seed, a 1/64
  copy of the master into FZ at first, put 128 um2 of gates on NB and
  delayed HOLD by 1 us in that ramp, so it was moved to IB_SU and FY. The
  wake testbench then gave the 23.6 us of the table as its worst case.

A smaller bleed was checked first, by rerunning the stab_ldo loop from its
settled point at ff_hot with edited cells. With the old bias, a bleed cut by
20 % gave 42.9 deg with no load and a tail cut by half gave 49.6 deg. With
the new bias a bleed cut by 10 % gave 49.5 deg, but it was not taken,
because the bleed is held at 5 uA or more at ss_cold for the undershoot
(3.4, design review R8).

1.7 Power-down current during the ramp
--------------------------------------

In the first whole run of this design the power-down current was 2.2 to 7.1
uA, because the 12 nA sink on FLAGB has its gate on G1, which floats to VDD in
power-down while XMF1p holds FLAGB high. The sink is now switched by BUP
(XMF6n), and pd at tt gives 0.12 uA at -40 C, read during the supply ramp
with PD high; it was 0.005 uA before the start-up of 2.6. The row holds.

2. Pre-regulator
================

2.1 Positive DC feedback
------------------------

With M25 mirrored onto GATE as a pull-down, a rise of VL turned MP20 further
on and VL ran to VDD in the transient benches, while an operating point could
still converge on the unstable balance. M25 is now the pull-up (through M28
to M31 from VDD) and M24 the pull-down (through M26 and M27).

2.2 VL overshoot and ringing
----------------------------

The first compensation (a bare 5 pF from VL to GATE) let VL overshoot by
300 mV and ring after PD release at tt. A zero resistor in series with C_PFB
and a smaller C_PFB damped it.

2.3 Slow second wake
--------------------

After a power-down the DC path took over 20 us to bring N2 back to VBG at
ss_cold, because M24 and M25 copied only half of the M11 current. They were
doubled to the W/L of M11.

2.4 Conditional stability with the LDO attached
-----------------------------------------------

The loop broken at the pass gate, with the whole macro attached, has a lightly
damped pole pair near 16 to 20 kHz at tt, so its phase passes -180 degrees
while the loop gain is still 77 dB. The pair comes from the LDO acting on a VL
that is not held when the pre-regulator loop is open. It scales as
1/sqrt(Cc C_VREG), and disappears without the 100 pF rail capacitor. The
following were tried at tt with no load, and none is in the design:

* a feed-forward capacitor of 2 to 13 pF from VL to the LDO pass gate, no
  change;
* C_VL of 8 and 20 pF, an RC snubber of 10 pF and 500 kohm on VL, and a
  2.6 Mohm load on VL, the pair stays and the gain at -180 degrees is 66 to
  72 dB;
* the LDO Miller capacitor halved or doubled, and its zero resistor divided
  by ten, which only move the pair;
* M24 and M25 at 2u/20u with an 80u x 80u C_PFB and a 72u x 72u C_VL. This
  removes the crossing (phase margin 69 to 91 degrees, gain margin 34 to 41 dB
  at all three corners), but the DC path then pulls GATE with an eighth of the
  M11 current, the start-up ends while VL is near 1.6 V, and the wake-up at tt
  settles in a half-started state for hundreds of microseconds.

* the same low-gm pair and capacitors, with the start-up pull-down moved from
  GATE to PFB (a pull-down on GATE flows through RZ, and GATE snaps up by
  1.7 V when it stops), a latched balance flag that keeps the pull-down on
  until N2 has reached VBG, a booster that pulls PFB up on a large VL
  overshoot, a 12 uA VL kick that stops the pull-down from driving VL and N2
  below ground through CPFB, a weak VBG discharge during HOLD, and the LDO
  held off until VL has settled. In schematic runs of the three loop-gain
  testbenches and the wake testbench this met every stability row (phase
  margin 54 to 105 degrees, gain margin 20 to 44 dB) and the wake rows
  (10.4, 17.4 and 11.6 us, VCE at most 1.45 V) at all three corners. The
  operating point of the DC and AC testbenches then converged only with
  nodesets on the new latch nodes, and some runs at tt (line, load and the
  wake testbench's ramps with PD low) ran for over ten minutes of CPU time
  each, against under a minute before. The cause was not found, so this
  version is not in the design.

The loop stays as described in 2.3, and the stab_prereg rows stay open. The
same analysis gives the rule for the next attempt: VL sees the LDO as a
frequency-dependent negative conductance, s^2 Cc C_VREG / gm(OTA), between
about 17 kHz and the LDO's own natural frequency, so the DC path's zero
(gm(M24) / C_PFB) must lie well below 17 kHz, and the start-up must then carry
VL all the way to balance because the DC path alone is too weak to.

2.5 The LDO's pole pair on VL, worked through
---------------------------------------------

Below its own crossover the LDO holds VREG, so a change of VL has to be
followed by the pass gate, which the OTA drives through the Miller capacitor.
The current that VL then sees is, to first order, s^2 Cc C_VREG / gm(OTA) times
its own change: a negative conductance that grows as the square of the
frequency. With the pre-regulator loop open, VL's node equation is therefore

   K s^2 + C_VL s + G_VL = 0,  K = Cc C_VREG / gm(OTA),

where G_VL is the shunt conductance of the loads on VL. The pair sits at
w0 = sqrt(G_VL / K), set by the LDO and the loads, and its quality factor is
Q = sqrt(K G_VL) / C_VL, which only C_VL lowers. The RC snubber of 2.4 would
have had to look resistive near 17 kHz, which takes nanofarads. The design now
damps the pair with C_VL (84u x 84u, 10.6 pF) and keeps the pre-regulator's DC
path weak: M24 and M25 at 2u x 20u with an 80u x 80u C_PFB put its zero,
gm(M25) / C_PFB, near 13 kHz, below the pair. The start-up then has to carry
VL to balance, which 2.6 describes.

2.6 A start-up that limits VL
-----------------------------

With the weak DC path, the GATE pull-down of the first start-up opened MP20
fully while the core recovered, VL reached 3.1 to 3.3 V and N2 followed
(VCE of Q11 up to 1.84 V), and a linear loop from a VL limiter onto the coarse
pull-down would have been a second, conditionally stable loop. The start-up
now pulls PFB (not GATE, where the pull-down flowed through RZ and GATE snapped
up by 1.7 V when it stopped) and stops for the rest of the wake once VL first
reaches VBG + VSG + about 0.1 V: the limiter clears a flag (FLAGB) that only
HOLD sets again, with a 12 nA sink that ends the pull-down after about 25 us
if the limiter never trips. A 12 uA VL kick runs while the pull-down does, so
that PFB cannot couple VL below ground through C_PFB, and the kicks into N1
and VBG stop once the core carries current. While HOLD is high, VL, N2 and the
rail are discharged, so every wake starts from VL = 0, and GATE alone is
pulled up (a hard pull-up on PFB coupled VL up through C_PFB). Two slew
boosts onto PFB act only when the VFB pair is out of balance by more than a
factor of two, for supply ramps faster than the DC path.

2.7 Wake-up after a short power-down
------------------------------------

With the start-up of 2.6, the wake testbench gave 23.0 us at ss_cold on the
extracted core (15.7 us at tt, 14.8 us at ff_hot), against the 20 us of the
specification. Two causes were found at ss_cold:

* the rail followed VL while BOOST was high, because the OTA moves the pass
  gate at only about 0.2 V/us. It reached 1.58 V when VL overshot at the
  limiter's trip, came down only through the 5.5 uA bleed, and then fell
  about 0.2 V below its final value while the OTA brought the gate back
  (first wake after the ramp, 23.1 us);
* after a short PD pulse VBG had decayed only to 0.5 to 0.9 V, so the
  limiter, whose threshold follows VBG, tripped with VL near 1.9 V while the
  core still carried no current. The pull-down then stopped for the rest of
  the wake, VL sagged to 1.8 V, and the weak DC path lifted it late and past
  its final value, which the rail followed again (10 us ramp with PD low,
  21.5 us).

Two changes fix it. The limiter now ends the pull-down for good only once the
core carries current. While the kicks run, XMF7p sets FLAGB again as soon as
the limiter lets go of it, so the pull-down pauses at the limit, resumes when
VL falls below it, and VL follows the limit up as VBG rises. The LDO's pass
gate is tied to VL by xmp61 while BOOST is high, so the rail stays at 0 V
while the start-up drives VL and rises at the OTA's slew rate once BOOST
falls. BOOST is an input of huira_ldo for this.

The attempts are listed below. Their figures are from the wake testbench at
ss_cold with the extracted core, unless another testbench or corner is named.
For attempt 3, run 1 and the 10 us ramp of the same deck were run alone,
outside signoff.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - 1
     - Pass gate tied to VL while BOOST is high
     - First wake 15.5 us (was 23.1 us), 10 us ramp 18.2 us, wake after the
       1 us PD pulse from the settled state 22.0 us, vce_max_v 1.41 V
     - Dropped. The startup testbench found no operating point at ss_cold.
   * - 2
     - Limiter latched only once the core carries current, FLAGB recharged at
       0.5 uA from a copy of IB_SU while the kicks run
     - t_ready_us 23.05 (wakes of run 1 23.05, 15.29 and 18.84 us, 10 us ramp
       20.33 us), vce_max_v 1.29 V
     - Dropped alone. The rail still followed VL in the first wake.
   * - 3
     - 1 and 2 together
     - Run 1 15.5, 15.1 and 15.4 us, 10 us ramp 13.4 us
     - Changed further. The startup testbench found no operating point at
       ss_cold, nor with 2 alone.
   * - 4
     - As 3, FLAGB recharged by XMF7p alone, a 0.5u x 20u PMOS
     - t_ready_us 15.58 (run 1 15.36, 14.82 and 15.58 us, ramps 13.16, 7.77
       and 0 us), vce_max_v 1.41 V. The startup testbench at ss_cold, run
       alone outside signoff, gave 1.1998 V and VCE 1.35 V.
     - Changed further. At tt the 200 us ramp stopped at 108.6 us with
       'timestep too small' on Q11, where the 12 nA sink ended BOOST at
       VDD = 1.79 V. The same ramp run alone, outside signoff, went through.
   * - 5
     - As 4, the gate of xmp61 released over about 0.2 us (xmp62 at
       0.5u x 4u with 55 fF), or driven by STB from the start-up with no
       inverter
     - wake 9.74 us at tt and 15.82 us at ff_hot
     - Dropped. The startup testbench found no operating point at ss_cold.
   * - 6
     - As 4, XCF enlarged from 12u x 12u to 13u x 13u (timeout 25 to 30 us)
     - See the table below
     - Kept.

The operating point of the startup testbench, which forces the core's
zero-current state, failed for most of these variants with NaN on the HBT
self-heating node (as in 4.9), even for a change that leaves the solution
itself as it was, such as attempt 4 with a capacitor added on BOOSTN. Which
variant converges could not be predicted, so attempt 6 changes only the value
of an existing capacitor, which leaves the operating point of attempt 4 as it
was. Why the 200 us ramp of attempt 4 stopped at tt was not found either.

The rows that the change can move were run again with signoff sim, one
corner at a time, with the extracted core. Their figures are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Before (whole run)
   * - wake.t_ready_us
     - 9.73
     - 15.58
     - 15.77
     - 15.7, 23.0, 14.8
   * - wake.vce_max_v
     - 1.421
     - 1.407
     - 1.370
     - 1.173, 1.292, 1.117
   * - startup.vbg_v
     - 1.1988
     - 1.1998
     - 1.2030
     - 1.199, 1.200, 1.203
   * - startup.vce_max_v
     - 1.306
     - 1.354
     - 1.156
     - 1.308, 1.243, 1.156
   * - pd.idd_ua (worst of -40 and 105 C)
     - 0.120
     - 0.245
     - 0.030
     - 0.12, 0.245, 0.0304
   * - load.undershoot_mv
     - 92.9
     - 104.3
     - 81.9
     - 93.0, 105.2, 81.9
   * - dc.vbg_v
     - 1.1988
     - 1.1998
     - 1.2030
     - 1.199, 1.200, 1.203
   * - dc.rail_error_pct
     - 0.045
     - 0.060
     - 0.469
     - 0.0462, 0.076, 0.469
   * - dc.idd_ua
     - 19.8
     - 13.0
     - 33.8
     - 19.8, 13.0, 33.8

The slowest wake at ss_cold is now the 5 us PD pulse of run 1 (15.58 us),
and at ff_hot the same wake (15.77 us, against 8.1 us for the other two
wakes of run 1 and 13.4 to 14.8 us for the ramps with PD low).

VCE in the wake testbench rises to 1.37 to 1.42 V (it was 1.12 to 1.29 V),
because VL is no longer loaded by the rail while BOOST is high and overshoots
further at the limiter's trip.
In normal operation xmp61 and XMF7p are off, and xmp61 adds only its drain
junction to the pass gate. stab_ldo gave the same margins as before at ff_hot
(46.2 and 77.8 degrees, 45.1 and 30.6 dB at 0 and 100 uA) and at ss_cold with
no load (66.3 degrees, 35.5 dB). At ss_cold with 100 uA it gave 106.0
degrees and 24.7 dB (24.7 dB before), but the settling power-up of
benches/settled.py crawled for 29 minutes, against about 3 minutes before.
Its first 2 us took 58 s against 3 s before the change, with the same 62 time points and 178 iterations, and 50 s of it went
into factoring the matrix. ngspice had chosen its pivot order after a
singular-matrix warning in the operating point, and SPARSE 1.3 then filled
the matrix in. With the KLU solver (.option klu) the same 2 us took 1.7 s.
The same power-ups of stab_prereg (0 and 100 uA) and stab_core at ss_cold,
run alone for their first 2 us, took 2.3 to 2.5 s, so they do not show it.
stab_prereg, stab_core, line, psrr and tempco were not run to the end.

2.8 Pass gate after a short power-down or a brown-out
-----------------------------------------------------

HOLD pulled only GATE to VDD. While it was high, the VL discharge dragged
PFB down through CPFB, and through about 420 kohm of RZ with 9.6 pF PFB
took about 4 us to follow GATE back up. When HOLD released earlier than that, GATE fell
back to PFB through RZ within 0.1 us, MP20 ran fully on, and VL rose 0.6 to
0.7 V past its working value before the core carried current. N2 followed
VL through the diode side of the mirror, and the collector clamps did not
hold it. After a brown-out to 0 V at ff_hot, PFB stood at 0.48 V when VDD
was back, against 3.57 V on GATE. The wake testbench pulsed PD at three
fixed moments with no load and ramped VDD no faster than 10 us, so it never
met the case. The sequence testbench (benches/sequence.sp, 1 ohm supply
source, extracted core, on the sources before the fix) gave:

* 0.3 us PD pulse from the settled state, tt, 100 uA: VCE 1.609 V, VL 2.88 V;
* 1 us VDD ramp with PD low, ff_hot: VCE 1.567 V;
* brown-out to 0 V for 10 us with 1 us edges, ff_hot: VCE 1.721 V, VL 2.81 V;
* 5 us PD pulse from the settled state at ss, 3.0 V, 105 C: wake-up 20.09 us,
  because VL overshot to 2.45 V and the weak DC path took 15 us to return.

XMHF now pulls PFB to VDD together with GATE, so every wake starts from the
state of a long power-down, whatever the width of the PD pulse. Two more
faults showed once it did, and both are mended:

* At PD entry during a wake, XMDN pulled N2, the mirror's gate, to VSS while
  VL was still up. M10 then drove N1 to 1.86 V, and VCE of Q10 reached
  1.671 V at ss_cold with a pulse 12 us into a wake (1.516 V before XMHF,
  which lifts VL a little as PFB rises). XMDN is now 0.5 x 20 um, about a
  microampere, so N2 follows VL down instead.
* G1, the gate of the pull-down mirror, floats up to VDD in operation. At the
  next wake it opened with a spike that pulled PFB down 0.9 V in 50 ns and
  coupled VL to -0.38 V (tt, 10 us pulse from the settled state). Before
  XMHF, PFB was already low and the spike went unseen. XMG6 now discharges
  G1 while HOLD is high.

The attempts are listed below, each run at the corner named with the
sequence testbench and the core extracted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - 1
     - XMHF pulls PFB to VDD while HOLD is high
     - The four cases above: VCE 1.288, 0.724 and 0.907 V, wake-up 11.71 us.
       PD pulse 12 us into a wake at ss_cold: VCE 1.671 V at PD entry
     - Kept, changed further
   * - 2
     - As 1, with PFB held by a PMOS diode one threshold below VDD
     - Single wake at ss_cold 18.08 us against 18.70 us, but in a long
       power-down RZ charges PFB to VDD from GATE all the same
     - Dropped
   * - 3
     - As 1, XMDN left out, or 0.5 x 20 um
     - PD pulse 12 us into a wake at ss_cold: VCE 1.147 V left out, 1.139 V
       weak
     - Kept, weak, so that N2 is still discharged in power-down
   * - 4
     - As 3, G1 held at VSS while BOOST is low
     - VL stays above -1 mV in every case. stab_prereg at tt with 100 uA
       found no operating point, because G2 and G5 float with G1 at VSS
     - Dropped
   * - 5
     - As 3, G1 discharged while HOLD is high (XMG6)
     - VL above -1 mV, stab_prereg at tt 70.2 deg and 36.4 dB at 100 uA, as
       before
     - Kept

Every wake now runs the whole start-up, so at ss_cold each one takes as long
as a wake after a long power-down: 18.0 to 19.4 us with no load in the wake
testbench (whole run named in the README), against 12.2 to 13.7 us for the
wakes after a pulse before the change, which restarted from the
stale pass gate. The single wake after a long power-down at ss_cold took
17.39 us before the change and 19.11 us after it (sequence testbench). The
figures of every case are in huira sequences, section 2.

3. LDO
======

3.1 Compensation at ff_hot
--------------------------

The first zero resistor and Miller capacitor gave too little phase margin at
ff_hot, where the bleed and the pass device are strongest. Rz and Cc were
retuned to 118 kohm and 3.75 pF.

3.2 Phase margin with a stiff VL at ss_cold
-------------------------------------------

With VL driven from an ideal source, the LDO had only 29 degrees of margin
at ss_cold. The pre-regulator's own output impedance adds damping, and the
LDO is judged with the whole macro in place.

3.3 Power-down inrush
---------------------

A strong rail pull-down drew a 360 uA peak from VL on power-down entry,
because the OTA still drives the pass gate low while IB and VL decay. The
pull-down was made a weak 1u/10u device (about 25 uA peak).

3.4 Bleed short at ss_cold
--------------------------

With 17 bleed units the bleed fell below 5 uA at ss_cold. An 18th unit was
added.

3.5 Load step at ff_hot_wcs with the VGS-referenced bias
--------------------------------------------------------

With the OTA biased from the VGS-referenced source of 1.6, the crossing
ff_hot_wcs (ff, 3.6 V, 105 C, res and cap at wcs) undershot by 161.1 mV in
the load testbench against 150 mV (113.2 mV before 1.6), because the source
gives its least current where rhigh is high and VGS low. A tail of five units
instead of four gave 149.5 mV there and 29.47 uA at ff_hot (dc), too close to
both limits. The tail now also follows the load: a 1/200 copy of the pass
device (xmp57) feeds an NMOS mirror into the OTA's bias diode, adding about
2 uA of tail at 100 uA. With it the undershoot is 117.4 mV at ff_hot_wcs and
93.6 / 88.7 / 84.9 mV at ff_hot / tt / ss_cold, dc.idd_ua at ff_hot is
29.42 uA, stab_ldo gives at least 50.3 deg and 21.7 dB, and the wake at
ss_cold takes 13.7 us (signoff sim, one corner at a time, extracted core).

4. Testbenches
==============

4.1 Core loop broken at the divider
-----------------------------------

The first stab_core broke the core loop between the follower output and the
divider. The pre-regulator's VBG sense stayed on the follower side, so the
path from VBG through the pre-regulator, VL and N1 back to the follower stayed
closed inside the measurement. At ff_hot that inner path has a right-half-plane
pole near 600 Hz, and the return ratio started at -180 degrees with 52 dB,
which reads as a gain margin of -52 dB although the macro settles. The loop is
now broken at the follower output, its only driver, with the divider, the
pre-regulator sense, the LDO input and the 2 pF all on the far side. The
margins are 62 to 74 degrees and 18 to 20 dB at the three corners.

4.2 Operating points at 100 uA
------------------------------

With the pre-regulator version described last in 2.4, the loop-gain
testbenches at ff_hot with a 100 uA current sink on VREG found no operating
point, because source stepping with a full current sink pulls the unpowered
rail below ground. The sink now fades out below 0.6 V and is flat at the
working point, where it is exactly the load current with no conductance.

4.3 Settling windows
--------------------

A start-up flag that ends near 0 V can read as a slightly negative maximum,
which the first guards took for a failed measure. The guards now test against
-0.5 V. The line, psrr and tempco testbenches compare a DC or AC operating
point with a settled transient within 0.1 mV. Their transients were
lengthened to 90 us, because a slower pre-regulator left VBG 0.13 mV short of
its final value at 45 us.

4.4 Simulator run time and junction areas
-----------------------------------------

Setting the source and drain areas of the follower devices M14 and M15 to
their drawn widths (a change of about 2 fF on N1 and X) made several
transients, such as pd at ss_cold and 105 C, run for many minutes of CPU time
where they had taken under a minute, close to the HBT model's time-step stall.
The cause was not found, and the earlier estimates, which assume a 1.2 um
diffusion, are kept.

4.5 Corner supply in the line testbench
---------------------------------------

The line testbench first settled at a fixed 3.3 V, so the corner's supply
never entered it and signoff refused the row. It now settles at the corner's
supply and compares that point of the sweep with the settled transient, while
the figures still come from the sweep from 3.6 down to 2.8 V.

4.6 Operating point after a transient, and the cold end of a sweep
------------------------------------------------------------------

An operating point taken after a transient failed gmin and source stepping,
and the transient fallback ran for minutes. A temperature sweep that started
at -40 C landed in the zero-current state. The tempco, line and psrr
testbenches now run their DC or AC analyses first, steered by nodesets, and
sweep temperature outwards from the corner's temperature.

4.7 Time step of the HBT model
------------------------------

With a 50 or 100 ns step, the transient of pd at ss_cold and 105 C stopped
at the wake-up after power-down with 'timestep too small' on Q10, and the
startup testbench stopped near 1 us. pd uses a 20 ns step and startup a
maximum step of 10 ns.

4.8 Forcing the zero-current state
----------------------------------

Forcing N2 to 0 V in the startup testbench turned the mirror fully on, and
VBG jumped to 1.8 V within 1 us, so that was not the zero-current state. The
testbench starts VBG, N1, VB, VE, E11 and X at 0 V with VL at 2.2 V, leaves
N2 to the clamp, and voids the run unless VBG and VE start near zero.

4.9 Operating point of the loop-gain testbenches
------------------------------------------------

With the design of 2.5 and 2.6, the op of stab_prereg, stab_ldo and
stab_core failed at one or two of the fifteen corner and load cases whatever
nodesets were given, and which cases failed changed with every set tried. Four
causes were found, each in a single case:

* in the zero-current state GATE and PFB had no DC path at all, so the state
  stood as an operating point held only by gmin;
* ngspice drops a nodeset on a node that only OSDI devices touch (the kit's
  PSP, VBIC and r3_cmc models), with the warning 'Nodeset on non-existent
  node', which quotes the whole card, so some of the testbenches' nodesets had
  never applied;
* from rough guesses the HBT self-heating node reached NaN and gmin stepping
  met singular pivots in the rhigh models;
* when Newton, gmin and source stepping fail, ngspice falls back to a
  transient operating point, and the AC loop gain taken there was wrong: at
  tt, no load, stab_ldo gave a gain margin of -79.8 dB there against 39.8 dB
  from the Newton point at the same corner, and stab_prereg at ss_cold showed
  a return ratio that starts at 180 degrees.

The start-up now has a weak PFB pull-down (XMG7 and XMG8, about 60 nA from
the G1 reference) gated by the core-current sense, so the zero-current state
is no operating point and costs nothing once the core runs (BOOST then
switches G1 off). The three testbenches, and line, psrr and tempco, which met the same failure
(line at ss_cold ran for 14 minutes in the transient fallback), run through
benches/settled.py:
it settles a 60 us power-up of the same circuit, gives every node of its last
point as a nodeset with a 1e-21 F anchor that makes the node known to the
nodeset parser, tries the KLU solver with a stronger pivot threshold first, and
voids the run on any error, unknown nodeset or transient operating point.

4.10 Crawling power-up transients
---------------------------------

The settling power-up of benches/settled.py first took 3.5 to 10 minutes at
some corners (ss_cold for all three loop-gain testbenches, tt for stab_core)
against 30 to 60 s at the others, and a looser reltol (1e-3) or a maximum
step of 10, 20 or 50 ns did not shorten it. One cause was the behavioural
load of 4.2, a B source whose current fades out below 0.6 V: with it removed
the stab_core power-up at tt took 29 s instead of over 10 minutes. Source
stepping no longer needs the fade, since Newton starts from the settled
point, so the loop-gain testbenches now load the rail with a plain current
sink, stepped in at 40 to 45 us of the power-up. The stab_ldo power-up at
ss_cold then took about 21 and 23 minutes at its two loads. With the
behavioural sink put back in stab_ldo alone, both loads finished within
3 minutes with the same figures, so stab_ldo keeps it. Why the same sink
makes one testbench crawl and not another was not found. The crawl met in 2.7
took the same time points and iterations as a fast run and spent its time in
factoring the matrix, which the KLU solver avoided. With the start-up of 2.7
the stab_ldo power-up at ss_cold and 100 uA took 29 minutes, so the power-up
that benches/settled.py runs now uses KLU, and stab_ldo at ss_cold then took
34 s for both loads (signoff sim, extracted core), with 66.2 deg and 35.5 dB
at no load and 105.9 deg and 24.8 dB at 100 uA.

4.11 Forced operating point of the startup testbench
----------------------------------------------------

With the bias of 1.6, the forced zero-current point of the startup
testbench failed at ss_cold. Dynamic gmin stepping, true gmin stepping and
source stepping all failed, and the transient fallback stopped. The point had
passed dynamic gmin stepping by a narrow margin before, since either the new
bias or the new LDO mirror alone, each with the other block as before, made
it fail too. The testbench now solves it with KLU, which converges at once
and gives the same figures at tt and ff_hot as the default solver
(1.1988 V and 1.302 V, 1.2030 V and 1.156 V). At the crossing ss_cold_bcs,
where the forced point had failed the same way in the crossing run of
doc/crossings.rst, a single rerun (signoff sim of startup, core extracted)
now gives 1.212 V and 1.255 V, and the regenerated crossing table gives
1.212 V and 1.424 V with the start-up of 2.7.

4.12 Settling of the line testbench at ss_cold
----------------------------------------------

In the first whole run after 1.6, 2.7 and 3.5, the line testbench at ss_cold
voided itself because its power-up transient read VBG at 85 to 90 us as
1.19972 V, still moving by 38 uV, against 1.19990 V from the DC sweep. The
transient now runs to 150 us and reads VBG at 145 to 150 us, where it gives
1.1999 V with a swing of 2.8 uV, and the check between sweep and transient is
unchanged (signoff sim line at ss_cold, extracted core).

4.13 Time step of a mismatch sample
-----------------------------------

In the same run, sample 8 of the mismatch testbench's fixed seed stopped at
15.9 us with a time step too small in one HBT of the Q10 array, with either
solver and with a maximum step of 7 ns. With a charge tolerance of 1e-16 C
(`.options chgtol=1e-16` in the testbench) the same deck ran to the end
(VBG 1194.72 mV), so the testbench now sets it.

4.14 Solver of the sequence and wake testbenches
------------------------------------------------

With the sequences of 2.8 the wake testbench runs about twice as long as
before. The KLU solver ran a 100 us case of the sequence testbench at tt in
63 s of CPU against 99 s with the default solver, with the same figures to
five digits, so the wake and sequence testbenches now use it. With KLU the
operating point of the unpowered macro at t = 0 failed at ss_cold with the
100 uA rail load (gmin and source stepping failed, and the transient
operating point stopped with a time step too small). The supply starts at
0 V, so every node starts at 0 V, and both testbenches now start the
transient from there (uic), which gave the same figures as the default
solver's operating point in the three cases compared. In the first record of
``make sequences``, two of 336 cases stopped with a time step too small in
one HBT of the core array (ss_cold, 100 uA, a 0.1 us brown-out to 1.5 V at
61.3 us, and ff_hot, 100 uA, a 1 ms ramp at 335 us). With the charge
tolerance of 4.13 both ran to the end, and a third case gave the same
figures with it and without it, so both testbenches set it too.

4.15 Time step of the settling power-up at ss_cold
--------------------------------------------------

After 2.8, the power-up transients of the tempco, line and psrr testbenches
at ss_cold (PD released at 12.1 us) stopped at 13.36 us with a time step too
small in one HBT of the core array, so the whole run voided vbg_tc,
vbg_line_reg, prereg_headroom and vbg_psrr_100k there. The three testbenches
now set the charge tolerance of 4.13, and the same three runs at ss_cold
(signoff sim, extracted core) ran to the end with the figures of the run
before 2.8: 38.3 ppm/C, 0 mV, 2.8 V and 11.0 dB.

5. Open failures
================

The failure below is open. It concerns a stretch row, which gates nothing,
so it is not listed in signoff/pending; its figures are those of the whole
run named in the README, with the core extracted. The other stretch row,
noise_0p1_10hz, is missed too (7.4).

5.1 VBG supply rejection
------------------------

VBG's rejection of VDD at 100 kHz fell to 11 to 17 dB with the weak DC path
of 2.5 (it was 28 to 41 dB with the conditionally stable pre-regulator), as
the review of the change expected (design review, row C9). The row is a
stretch row and gates nothing.

6. Drawn core
=============

6.1 HBT substrate rings without contacts
----------------------------------------

The first HBT array placed the kit's npn13G2 cells with their substrate rings
but no contacts on them, so the rings tied nothing and the latch-up tie
distance (LU.b) of the N+ areas outside the wells was not met. The rings are
now contacted to Metal1 and joined to VSS, and scripts/layout_rules.py
measures the worst N+ to tie distance on every build (8.25 um against 20 um).

6.2 Wiring capacitance on N2
----------------------------

The first extraction of the core put the HBT collector buses of Q11 across
the array on wide straps, and the core loop's gain margin at ss_cold was
11.1 dB on that extraction. The bus crossings were narrowed, which brought it
to 13.5 dB with the pre-regulator of that time. Part of the
extracted capacitance is the poly gate area of the mirror and follower
devices (about 0.12 fF/um2, some 77 fF on N2), which the device models
already hold; it is left in as extracted. With the pre-regulator of 2.5 and
2.6 the core loop's gain margin on the extracted core is 21.0 to 34.5 dB.

6.3 Supply of the core testbench
--------------------------------

The core testbench first fed VL from a fixed 2.25 V source through 1 kohm,
so it never used the corner's VDD, and signoff refused the core_vbg row for
that. The testbench now feeds VL from the corner's VDD through a 33.3k/100k
divider (0.75 VDD behind 25 kohm). The core's own current then holds VL at
2.14 to 2.28 V, and `signoff run signoff/huira_core.toml` gives core.vbg_v
1.2006 / 1.1998 / 1.2082 V at tt / ss_cold / ff_hot on the extracted core.
The core alone is sensitive to VL because the mirror's drains are balanced
only when the pre-regulator holds N2 at VBG: with VL 2.52 V at ff_hot (a
13.3k/40k divider) the same testbench gave 1.2537 V.

7. Model
========

Figures in this section come from the model testbench (``signoff sim
signoff/huira.toml model``) with the core extracted, at the corner named.

7.1 Noise analysis in the whole-macro run
-----------------------------------------

The first model testbench ran its noise analysis after the temperature
sweeps, with a save list of VBG only. The noise analysis's operating point
did not converge after the sweeps, with a save list it stored no data, and
with KLU, which benches/settled.py tries first, ngspice has no noise
analysis at all. Each failed solver setting still ran the sweeps, so one
corner took 7 minutes. The noise analysis now runs first, after an explicit
operating point, with no save list, and settled.py leaves out the KLU
settings for a deck that contains a noise analysis. A corner takes 1 to
2.5 minutes.

7.2 Follower offset at a fixed bias
-----------------------------------

The follower block first ran at a fixed core current of 1 uA. At ff_hot the
divider (63 rhigh units at their bcs value) then took most of M16's current,
and the block gave N1 - VBG of 38 mV at 27 C and 104 mV at 105 C, where the
whole macro shows 0 to 11 mV. The wrong offset moved the model's VCE10 and
mirror drain voltages. The block now runs each temperature at the core
current I11 that the model gives there, from the HBT and rhigh fits. The
offset became 8.7, 4.2 and -1.6 mV at -40, 27 and 105 C, and the largest
model error at ff_hot fell from 1.57 to 0.96 mV.

7.3 Residual error above 80 C
-----------------------------

At every corner the transistor VBG rises faster than the model above about
80 C, and at tt and ff_hot the largest error (0.31 and 0.76 mV in the whole
run named in the README) lies at 105 C. A comparison of
the macro's inner nodes with the model at ff_hot showed VE about 1.6 mV
above the model at 105 C while dVBE agreed within 0.07 mV, so the ratio of
the two collector currents, not the HBT unit, is off. The leakage of each
collector array to the substrate, measured on the unit and now part of the
model, explains a part of it. The rest was not found. Leakage of the
mirror drains and of the collector clamps' wells, which the model leaves
out, would act in the same direction, but this was not simulated.

7.4 Noise from 0.1 to 10 Hz
---------------------------

The stretch row noise_0p1_10hz (at most 10 uVrms from 0.1 to 10 Hz, model)
is missed at every corner: 27 to 33 uVrms, with a white floor of 480 to
610 nV/rtHz and a 1/f^1.15 term below 200 to 400 Hz. The devices that
dominate were not identified. The row is a stretch row and gates nothing,
so it is not in signoff/pending.

7.5 First point of the pre-regulator's line sweep
-------------------------------------------------

In the pre-regulator block of the model testbench, the first point of the
supply sweep settled with the VFB pair off balance: N2 - VBG was 17.6 mV at
ss_cold and 3.0 V, against 2.6 to 10 uV at every other point, and the model's
line figure became 55 uV (whole run of commit e5023f7). The same happened to
the first point of a downward sweep (-82 mV at 3.6 V), and neither the
nodesets nor tighter tolerances changed it. The sweep now runs twice and only
the second is kept, which starts from the first one's last point and gives
2.6 uV at 3.0 V.

7.6 Base current of the HBT unit
--------------------------------

The HBT unit testbench first fed three units (at VCE 0.75 V, 1.0 V and
1.2 V) from one base source and divided its current among them by their
collector currents. That put beta 5 % to 18 % high (315 against 299 at
ss_cold), so the model's base-current lift through RDT was low. The unit at
0.75 V now has its own ammeter in its base. The largest model error fell
from 0.52, 0.48 and 0.96 mV to 0.31, 0.27 and 0.76 mV at tt, ss_cold and
ff_hot (runs of ``make records``).

