* ==============================================================================
* huira_ldo.sp -- output LDO, 1.2 V rail from VL
* ==============================================================================

.subckt huira_ldo VDD VL VBG VREG VFB IB HOLD BOOST VSS

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
xmp51  IB     IB     VDD  VDD  sg13_hv_pmos w=2u   l=2u   ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half a unit on the 0.16 uA IB, so the tail costs little extra
xmp52  TAIL   IB     VDD  VDD  sg13_hv_pmos w=16u  l=2u   ng=4  as=4.24p ad=3.04p ps=26.1u pd=17.5u  $ four units, 1.25 uA tail

* load-following tail: a 1/200 copy of the pass device adds to IB, so a load
* step raises the tail (about 2 uA more at 100 uA); at no load its copy of
* the bleed costs about 0.3 uA at ff_hot
xmp57  ADB    PASS   VL   VL   sg13_hv_pmos w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1/200 of xmp50
xmn58  ADB    ADB    VSS  VSS  sg13_hv_nmos w=1u   l=4u   ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn59  IB     ADB    VSS  VSS  sg13_hv_nmos w=0.5u l=4u   ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ half of xmn58 into the IB diode

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* The pair's n-well is on VDD. Its body effect raises abs(Vth) by about 0.3 V,
* which keeps xmp54 saturated with the pass gate near VL - 0.4 V at ff_hot.
xmp53  MIRROR VFB    TAIL VDD  sg13_hv_pmos w=5u   l=10u  ng=1  as=1.7p  ad=1.7p  ps=10.7u pd=10.7u  $ gm near 5 uS at 1 uA, long for matching
xmp54  PASS   VBG    TAIL VDD  sg13_hv_pmos w=5u   l=10u  ng=1  as=1.7p  ad=1.7p  ps=10.7u pd=10.7u  $ as xmp53
xmn55  MIRROR MIRROR VSS  VSS  sg13_hv_nmos w=2u   l=8u   ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long, low systematic offset
xmn56  PASS   MIRROR VSS  VSS  sg13_hv_nmos w=2u   l=8u   ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as xmn55

* ------------------------------------------------------------------------------
* Pass device and compensation
* ------------------------------------------------------------------------------
xmp50  VREG   PASS   VL   VL   sg13_hv_pmos w=200u l=0.5u ng=20 as=41p   ad=38p   ps=228u  pd=208u   $ weak inversion up to about 20 uA
xrz    VREG   ZERO   VSS       rhigh        w=0.5u l=40u                                               $ 118 kohm, zero near the no-load output pole
xcc    PASS   ZERO             cap_cmim     w=50u  l=50u                                               $ 3.75 pF, crossover below the no-load output pole

* ------------------------------------------------------------------------------
* Bleed
* ------------------------------------------------------------------------------
* rppd from the rail, so that the bleed follows VBG and spreads only with the
* rppd sheet (5.0 to 6.0 uA over the corners)
xrb1   VREG   RB1    VSS       rppd         w=0.5u l=105u                                              $ 55 kohm
xrb2   RB1    RB2    VSS       rppd         w=0.5u l=105u                                              $ 55 kohm
xrb3   RB2    RB3    VSS       rppd         w=0.5u l=105u                                              $ 55 kohm
xrb4   RB3    VSS    VSS       rppd         w=0.5u l=105u                                              $ 55 kohm

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------
* While HOLD is high the rail is discharged at eight times the VL discharge,
* so that VREG never stays above VL and MP50 never conducts backwards into VL.
xmn60  VREG   HOLD   VSS  VSS  sg13_hv_nmos w=4u   l=1u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ eight times the VL discharge

* While BOOST is high the pass gate is tied to VL, so the rail stays off while
* the start-up drives VL and only rises at the OTA's slew once BOOST falls.
xmp61  PASS   BOOSTN VL   VL   sg13_hv_pmos w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp62  BOOSTN BOOST  VDD  VDD  sg13_hv_pmos w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn62  BOOSTN BOOST  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
Cw_vreg    VREG    VSS  20f
Cw_vfb     VFB     VSS  10f
Cw_vbg     VBG     VSS  10f
Cw_vl      VL      VSS  10f
Cw_ib      IB      VSS  10f
Cw_pass    PASS    VSS  10f
Cw_zero    ZERO    VSS  5f
Cw_tail    TAIL    VSS  5f
Cw_mirror  MIRROR  VSS  5f
Cw_adb     ADB     VSS  5f

.ends huira_ldo
