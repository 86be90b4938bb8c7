* ==============================================================================
* huira_startup.sp -- core current detector, kick and hold
* ==============================================================================
* HOLD stays high from the first millivolt of VDD until the bias current has
* charged BUP, so the pass gate is held whether or not PD was ever high.
*
* After HOLD falls, PFB is pulled down until VL reaches the limit
* VBG + VSG + about 0.1 V. The limiter then clears FLAGB, which switches the
* pull-down off. While the core carries no current, VBG may still be low after
* a short power-down, so FLAGB is set again once VL is back under the limit and
* VL follows the limit up as VBG rises. Once the core carries current, the
* first trip clears FLAGB for the rest of the wake, and only HOLD sets it
* again. BOOST falls once the core carries current and FLAGB is cleared.

.subckt huira_startup VDD VL N2 VBG PD PFB KICK KICKV HOLD BOOST IB_SU VSS

* reference, PMOS diode on IB_SU (0.25 uA) and its copies; short units keep
* the IB_SU node fast, matching does not matter here
XMR1 IB_SU IB_SU VDD VDD sg13_hv_pmos w=1u  l=2u as=0.6p ad=0.6p ps=3.2u  pd=3.2u
XMR2 C     IB_SU VDD VDD sg13_hv_pmos w=1u  l=2u as=0.6p ad=0.6p ps=3.2u  pd=3.2u
XMR3 BUP   IB_SU VDD VDD sg13_hv_pmos w=4u  l=2u as=2.4p ad=2.4p ps=9.2u  pd=9.2u
XMR4 K1    IB_SU VDD VDD sg13_hv_pmos w=8u  l=2u as=4.8p ad=4.8p ps=17.2u pd=17.2u
XMR6 K2    IB_SU VDD VDD sg13_hv_pmos w=8u  l=2u as=4.8p ad=4.8p ps=17.2u pd=17.2u
XMR5 G1    IB_SU VDD VDD sg13_hv_pmos w=4u  l=2u as=2.4p ad=2.4p ps=9.2u  pd=9.2u
XMR7 K3    IB_SU VDD VDD sg13_hv_pmos w=24u l=1u as=14.4p ad=14.4p ps=49.2u pd=49.2u  $ VL kick, about 12 uA

* sense, half the M11 density (0.5 uA at tt), folded onto C
XMS1 S  N2 VL  VL  sg13_hv_pmos w=2u l=5u as=1.2p ad=1.2p ps=5.2u pd=5.2u
XMS2 S  S  VSS VSS sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u
XMS3 C  S  VSS VSS sg13_hv_nmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* bias-good: BUP charged by the reference, reset by PD
XCB  BUP VSS cap_cmim w=6u l=6u
XMBR BUP PD VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMCR C   PD VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* HOLD = not BUP
XMH1p HOLD BUP VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMH1n HOLD BUP VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* VL limiter, switched in while BOOST is asserted; T rises once its current
* exceeds the G1 copy of XML3. The keepers XML5, XMKL3 and XMG5 hold the
* inner nodes of the switched branches while BOOST is low, because the
* operating point does not converge with floating nodes.
XML2 LW   STB VL  VL  sg13_hv_pmos w=1u l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XRL  LW   LS  VSS rhigh w=0.5u l=110u                                        $ 300 kohm, about 0.1 V above the final VL
XML1 T    VBG LS  VL  sg13_hv_pmos w=2u l=5u  as=1.2p ad=1.2p ps=5.2u pd=5.2u
XML3 T    G1  VSS VSS sg13_hv_nmos w=1u l=4u  as=0.6p ad=0.6p ps=3.2u pd=3.2u  $ a quarter of G1, 0.25 uA
XML4 T    STB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XML5 LW   STB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* FLAGB, set high by HOLD through BUP and cleared by T. XMF7p sets it again
* while the kicks run (STK low), and T overrides it. The 12 nA sink ends
* the pull-down after about 30 us even if the limiter never trips; it is
* switched off with BUP as well, since in power-down XMF1p holds FLAGB high.
* The STB branch holds FLAGB low once BOOST has fallen. No positive feedback
* is used, so the operating point has one solution.
XMF1p FLAGB BUP   VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMF1n FLAGB T     VSS VSS sg13_hv_nmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMF2n FLAGB G1    FS2 VSS sg13_hv_nmos w=0.5u l=40u  as=0.3p ad=0.3p ps=2.2u pd=2.2u  $ 1/80 of G1, about 12 nA
XMF6n FS2   BUP   VSS VSS sg13_hv_nmos w=0.5u l=2u   as=0.3p ad=0.3p ps=2.2u pd=2.2u  $ off in power-down, where XMF1p holds FLAGB high
XMF4n FLAGB STB   FS  VSS sg13_hv_nmos w=0.5u l=2u   as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMF5n FS    BUP   VSS VSS sg13_hv_nmos w=0.5u l=2u   as=0.3p ad=0.3p ps=2.2u pd=2.2u
XCF   FLAGB VSS   cap_cmim w=13u l=13u                                                $ 0.26 pF, 30 us on the sink alone; at 12u x 12u the wake bench stalled on Q11 at tt
XMF7p FLAGB STK   VDD VDD sg13_hv_pmos w=0.5u l=20u  as=0.3p ad=0.3p ps=2.2u pd=2.2u  $ about 2 uA, far below XMF1n
XMF3p FLAG  FLAGB VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMF3n FLAG  FLAGB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* STB = not (BUP and (C or FLAGB)), BOOST = not STB
XMN2p STB BUP   VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMN1p SP  C     VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMN3p STB FLAGB SP  VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMN1n STB C     SN  VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMN3n STB FLAGB SN  VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMN2n SN  BUP   VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMB1p BOOST STB VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMB1n BOOST STB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* kick, 2 uA into N1 and 2 uA into VBG until the core carries current. The
* follower can only sink, so VBG needs its own push; N1 alone would leave VBG
* slewing on M16. The kicks stop ahead of BOOST, because VBG overshoots and
* lifts the VL limit if they run until the limiter trips.
* STK = not (C and BUP)
XMJ1p STK  C   VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMJ2p STK  BUP VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMJ1n STK  C   SJ  VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMJ2n SJ   BUP VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMK  KICK  STK K1 VDD sg13_hv_pmos w=1u l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMKV KICKV STK K2 VDD sg13_hv_pmos w=1u l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* VL kick while the pull-down runs, so that PFB cannot couple VL below VSS
* through CPFB before MP20 conducts
XMKL2 K4 FLAG  K3  VDD sg13_hv_pmos w=2u   l=0.5u as=1.2p ad=1.2p ps=5.2u pd=5.2u
XMKL1 VL STB   K4  VDD sg13_hv_pmos w=2u   l=0.5u as=1.2p ad=1.2p ps=5.2u pd=5.2u
XMKL3 K4 BOOST VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* PFB pull-down, 1 uA reference times 12, while BOOST and not FLAG; the
* reference branch is switched too so that it costs nothing afterwards.
* XMG6 discharges G1 while HOLD is high. G1 floats up to VDD while BOOST is
* low, and left there it opened the next wake with a pull-down spike that
* coupled VL 0.3 V below VSS through CPFB.
XMG0 G1  G1    G0  VSS sg13_hv_nmos w=1u  l=1u   as=0.6p ad=0.6p ps=3.2u  pd=3.2u
XMG3 G0  BOOST VSS VSS sg13_hv_nmos w=1u  l=0.5u as=0.6p ad=0.6p ps=3.2u  pd=3.2u
XMG1 PFB BOOST G3  VSS sg13_hv_nmos w=4u  l=0.5u as=2.4p ad=2.4p ps=9.2u  pd=9.2u
XMG4 G3  FLAGB G2  VSS sg13_hv_nmos w=4u  l=0.5u as=2.4p ad=2.4p ps=9.2u  pd=9.2u
XMG5 G3  STB   VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMG6 G1  HOLD  VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMG2 G2  G1    VSS VSS sg13_hv_nmos w=12u l=1u   as=7.2p ad=7.2p ps=25.2u pd=25.2u  $ 12 uA at tt, CPFB to MP20 conduction in about 1 us

* weak PFB pull-down while BOOST and C, that is while the core carries no
* current: 1/16 of G1, so that the zero-current state is no operating point
* (GATE and PFB would otherwise float there), and too weak to matter in a wake
XMG7 PFB C     G5  VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u  pd=2.2u
XMG8 G5  G1    VSS VSS sg13_hv_nmos w=1u  l=16u  as=0.6p ad=0.6p ps=3.2u  pd=3.2u   $ about 60 nA, 6 mV/us on CPFB

* wire load estimates
Cw_c     C     VSS 10f
Cw_bup   BUP   VSS 10f
Cw_stb   STB   VSS 10f
Cw_stk   STK   VSS 10f
Cw_k     KICK  VSS 20f
Cw_t     T     VSS 10f
Cw_flag  FLAG  VSS 10f
Cw_flagb FLAGB VSS 10f

.ends huira_startup
