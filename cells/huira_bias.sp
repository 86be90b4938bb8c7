* ==============================================================================
* huira_bias.sp -- PD buffer, rhigh master and VGS-referenced LDO bias
* ==============================================================================
* The rhigh master runs (VDD - VGS) / 5 Mohm, about 0.5 uA at 3.3 V, and
* feeds IB_SU and IB_PRE. It spreads 0.6 to 1.8 times over the corners with
* the rhigh sheet and VDD, which suits the start-up reference, since the core
* current it is compared against follows rhigh too. IB_LDO comes from a
* second source that holds VGS across rhigh. The fall of VGS at fast and hot
* tracks the fall of rhigh, so IB_LDO is 0.15, 0.16 and 0.17 uA at ss_cold,
* tt and ff_hot. Every output is an NMOS mirror drain that sinks from its
* consumer. BOOST doubles IB_LDO only; IB_SU is the start-up reference and
* must never be boosted.

.subckt huira_bias VDD PD PDB BOOST IB_PRE IB_LDO IB_SU VSS

* PD buffer, PDB = not PD, PDI = PD
XMI1p PDB PD  VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMI1n PDB PD  VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMI2p PDI PDB VDD VDD sg13_hv_pmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMI2n PDI PDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* ------------------------------------------------------------------------------
* rhigh master
* ------------------------------------------------------------------------------
* 8 x 621 kohm of rhigh, switch, diode of two series units
* The switch is at the foot of the string, which therefore stays at VDD in
* power-down and starts the master within 0.5 us of a wake. Switched at the
* top, the string's own capacitance (0.16 pF over 5 Mohm) delayed the wake
* by 0.5 us at tt. The PMOS half of the switch conducts early in a supply
* ramp, where the NMOS half has little overdrive.
XRB1  VDD  RB1  VSS rhigh w=0.5u l=210u
XRB2  RB1  RB2  VSS rhigh w=0.5u l=210u
XRB3  RB2  RB3  VSS rhigh w=0.5u l=210u
XRB4  RB3  RB4  VSS rhigh w=0.5u l=210u
XRB5  RB4  RB5  VSS rhigh w=0.5u l=210u
XRB6  RB5  RB6  VSS rhigh w=0.5u l=210u
XRB7  RB6  RB7  VSS rhigh w=0.5u l=210u
XRB8  RB7  RBF  VSS rhigh w=0.5u l=210u
XMBS  RBF  PDB  NB  VSS sg13_hv_nmos w=1u l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMBSp RBF  PDI  NB  VDD sg13_hv_pmos w=1u l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMB0a NB   NB  BD1 VSS sg13_hv_nmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMB0b BD1  NB  VSS VSS sg13_hv_nmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* mirror gate held low in power-down so no output leaks a current
XMBR NB PDI VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* IB_PRE: half the W/L of the master diode (0.25 uA)
XMBP  IB_PRE NB VSS VSS sg13_hv_nmos w=0.5u l=8u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* IB_SU: four series units (0.25 uA), unboosted
XMBSa IB_SU NB BS1 VSS sg13_hv_nmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMBSb BS1   NB BS2 VSS sg13_hv_nmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMBSc BS2   NB BS3 VSS sg13_hv_nmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMBSd BS3   NB VSS VSS sg13_hv_nmos w=1u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* ------------------------------------------------------------------------------
* VGS-referenced source
* ------------------------------------------------------------------------------
* XMF2 holds VGS of XMF1 across RF (3.1 Mohm), and XMF3:XMF4 return the RF
* current to XMF1, about 0.15 uA in each branch at tt. CF makes FY the
* dominant node of the XMF1-XMF2 loop, which rings without it.
XMF3  FZ FZ  VDD VDD sg13_hv_pmos w=2u  l=4u as=1.2p ad=1.2p ps=5.2u  pd=5.2u
XMF4  FY FZ  VDD VDD sg13_hv_pmos w=2u  l=4u as=1.2p ad=1.2p ps=5.2u  pd=5.2u
XMF1  FY FX  VSS VSS sg13_hv_nmos w=20u l=1u as=12p  ad=12p  ps=41.2u pd=41.2u  $ weak inversion, its VGS falls with temperature about as rhigh does
XMF2  FZ FY  FX  VSS sg13_hv_nmos w=2u  l=2u as=1.2p ad=1.2p ps=5.2u  pd=5.2u
XRF1  FX  RF1 VSS rhigh w=0.5u l=210u
XRF2  RF1 RF2 VSS rhigh w=0.5u l=210u
XRF3  RF2 RF3 VSS rhigh w=0.5u l=210u
XRF4  RF3 RF4 VSS rhigh w=0.5u l=210u
XRF5  RF4 VSS VSS rhigh w=0.5u l=210u
XCF   FY  VSS cap_cmim w=8u l=8u                                                  $ 0.1 pF, twice the gate load on FX

* Seeds. The zero-current state would otherwise be an operating point. The
* weak seed (7 nA at tt) copies the start-up reference on IB_SU into FY, where
* it moves the current only through the log of XMF1's VGS. The strong seed (a
* copy of the master) sinks from FZ while BOOST is high and charges FY and CF
* within a microsecond of a wake. A quarter of the master took 2.5 us at
* ss_cold, and until then the weak OTA left the pass gate low, so the rail
* loaded VL. A 1/64 copy of the master into FZ served as the weak seed at
* first, but its 128 um2 of gates on NB delayed HOLD by 1 us in a 10 us supply
* ramp at ss_cold.
XMFS  FY  IB_SU VDD VDD sg13_hv_pmos w=0.5u l=32u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMFKb FZ  BOOST FK0 VSS sg13_hv_nmos w=1u   l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMFKa FK0 NB    FK1 VSS sg13_hv_nmos w=1u   l=4u   as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMFKc FK1 NB    VSS VSS sg13_hv_nmos w=1u   l=4u   as=0.6p ad=0.6p ps=3.2u pd=3.2u

* off in power-down, FZ to VDD and FY to VSS
XMFP  FZ PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMFN  FY PDI VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* quarter copy onto an NMOS diode, which keeps the output gates off FX
XMFC  FD FZ VDD VDD sg13_hv_pmos w=0.5u l=4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMFD  FD FD VSS VSS sg13_hv_nmos w=1u   l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u

* IB_LDO: three times FD (0.16 uA at tt), as much again switched in by BOOST
XMBL  IB_LDO FD    VSS VSS sg13_hv_nmos w=3u l=4u   as=1.8p ad=1.8p ps=7.2u pd=7.2u
XMBLb IB_LDO BOOST BL  VSS sg13_hv_nmos w=1u l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMBL2 BL     FD    VSS VSS sg13_hv_nmos w=3u l=4u   as=1.8p ad=1.8p ps=7.2u pd=7.2u

* wire load estimates
Cw_nb  NB  VSS 20f
Cw_fx  FX  VSS 20f
Cw_fd  FD  VSS 10f
Cw_fy  FY  VSS 10f
Cw_fz  FZ  VSS 10f
Cw_pdb PDB VSS 10f
Cw_pdi PDI VSS 10f

.ends huira_bias
