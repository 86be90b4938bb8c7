* ==============================================================================
* huira_prereg.sp -- pre-regulator for the core supply VL
* ==============================================================================
* VFB: M24 copies M11 and M25 looks at VBG, so their currents match when
* N2 = VBG. M25 is mirrored onto GATE as the pull-up and M24 as the pull-down;
* a rise of VL then raises GATE and closes MP20. PG is the pass gate, joined to
* GATE at the top level and broken there by the stability bench.
*
* The DC path is kept weak (its zero gm25 / CPFB near 13 kHz) because the LDO
* loads VL with a negative conductance between about 10 kHz and 200 kHz.
* Large errors are corrected by two slew boosts onto PFB that stay off while
* the pair is within a factor of two of balance, so they add nothing to the
* small-signal loop.

.subckt huira_prereg VDD VL N2 VBG GATE PG PFB IB HOLD VSS

* pass device
XMP20 VL PG VDD VDD sg13_hv_pmos w=20u l=1u as=12p ad=12p ps=41.2u pd=41.2u  $ up to 120 uA at 0.7 V VSD

* VFB pair
XM24 D24 N2  VL VL sg13_hv_pmos w=2u l=20u as=1.2p ad=1.2p ps=5.2u pd=5.2u  $ an eighth of M11, gm 0.78 uS at tt
XM25 D25 VBG VL VL sg13_hv_pmos w=2u l=20u as=1.2p ad=1.2p ps=5.2u pd=5.2u  $ as XM24

* M24 onto GATE as pull-down
XM26 D24  D24 VSS VSS sg13_hv_nmos w=2u l=10u as=1.2p ad=1.2p ps=5.2u pd=5.2u
XM27 GATE D24 VSS VSS sg13_hv_nmos w=2u l=10u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* M25 onto GATE as pull-up, through M30:M31 from VDD
XM28 D25  D25 VSS VSS sg13_hv_nmos w=2u l=10u as=1.2p ad=1.2p ps=5.2u pd=5.2u
XM29 P1   D25 VSS VSS sg13_hv_nmos w=2u l=10u as=1.2p ad=1.2p ps=5.2u pd=5.2u
XM30 P1   P1  VDD VDD sg13_hv_pmos w=4u l=10u as=2.4p ad=2.4p ps=9.2u pd=9.2u
XM31 GATE P1  VDD VDD sg13_hv_pmos w=4u l=10u as=2.4p ad=2.4p ps=9.2u pd=9.2u

* slew boost up, VL high: K times (I25 - 2 I24) onto PFB
XM32 UP   VBG VL  VL  sg13_hv_pmos w=2u  l=20u as=1.2p ad=1.2p ps=5.2u  pd=5.2u   $ copy of M25
XM33 UP   D24 VSS VSS sg13_hv_nmos w=4u  l=10u as=2.4p ad=2.4p ps=9.2u  pd=9.2u   $ twice M24, sets the dead zone
XM34 UP   UP  VSS VSS sg13_hv_nmos w=1u  l=2u  as=0.6p ad=0.6p ps=3.2u  pd=3.2u
XM35 UQ   UP  VSS VSS sg13_hv_nmos w=12u l=2u  as=7.2p ad=7.2p ps=25.2u pd=25.2u  $ gain 12, 3.5 uA for 0.3 uA of excess
XM36 UQ   UQ  VDD VDD sg13_hv_pmos w=8u  l=2u  as=4.8p ad=4.8p ps=17.2u pd=17.2u
XM37 PFB  UQ  VDD VDD sg13_hv_pmos w=8u  l=2u  as=4.8p ad=4.8p ps=17.2u pd=17.2u

* slew boost down, VL low: K times (I24 - 2 I25) onto PFB
XM38 DN   N2  VL  VL  sg13_hv_pmos w=2u  l=20u as=1.2p ad=1.2p ps=5.2u  pd=5.2u   $ copy of M24
XM39 DN   D25 VSS VSS sg13_hv_nmos w=4u  l=10u as=2.4p ad=2.4p ps=9.2u  pd=9.2u   $ twice M25, sets the dead zone
XM40 DN   DN  VSS VSS sg13_hv_nmos w=1u  l=2u  as=0.6p ad=0.6p ps=3.2u  pd=3.2u
XM41 PFB  DN  VSS VSS sg13_hv_nmos w=30u l=2u  as=18p  ad=18p  ps=61.2u pd=61.2u  $ gain 30, 2 uA at ss_cold with the core at full current

* PFB capacitor and VL decoupling
XCPFB VL PFB cap_cmim w=80u l=80u                    $ 9.6 pF, DC-path zero near 13 kHz with M25
XRZ   PFB GATE VSS rhigh w=0.5u l=150u                $ PFB-to-GATE pole above 2 MHz
XCVL  VL VSS  cap_cmim w=84u l=84u                    $ 10.6 pF, Q of the LDO pair below 0.5 at ss_cold

* VL minimum load, the IB_PRE sink through a diode
XMIB VL VL IB VSS sg13_hv_nmos w=2u l=2u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* hold, GATE and PFB to VDD while HOLD is high
* PFB is held as well, because the VL discharge drags it down through CPFB,
* and GATE would fall back to it through RZ when HOLD releases.
XMHIp HOLDN HOLD VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMHIn HOLDN HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMH   GATE HOLDN VDD VDD sg13_hv_pmos w=2u   l=0.5u as=1.2p ad=1.2p ps=5.2u pd=5.2u
XMHF  PFB  HOLDN VDD VDD sg13_hv_pmos w=2u   l=0.5u as=1.2p ad=1.2p ps=5.2u pd=5.2u

* VL and N2 discharge while HOLD is high, so every wake starts from VL = 0
XMDL  VL HOLD VSS VSS sg13_hv_nmos w=1u   l=2u as=0.6p ad=0.6p ps=3.2u pd=3.2u  $ about 40 uA, VL below 0.3 V in 1 us
XMDN  N2 HOLD VSS VSS sg13_hv_nmos w=0.5u l=20u as=0.3p ad=0.3p ps=2.2u pd=2.2u  $ weak, so that the mirror does not pump N1 while VL is still up

* wire load estimates
Cw_gate GATE VSS 30f
Cw_pfb  PFB  VSS 20f
Cw_vl   VL   VSS 80f
Cw_d24  D24  VSS 10f
Cw_d25  D25  VSS 10f
Cw_p1   P1   VSS 10f
Cw_up   UP   VSS 10f
Cw_uq   UQ   VSS 10f
Cw_dn   DN   VSS 10f

.ends huira_prereg
