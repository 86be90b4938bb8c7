* ==============================================================================
* huira.sp -- top level of the huira macro, wiring only
* ==============================================================================
* huira_open brings out the three loop break points: VBGF/VBG (follower output
* to everything it drives), GATE/PG (pre-regulator driver to pass gate) and
* VREG/VFB (rail to OTA input). huira joins them. The follower output is the
* only driver of VBG, so breaking it there also opens the path through the
* pre-regulator's VBG sense, which would otherwise stay closed inside the
* measured loop. The start-up kick charges N1 and VBG, away
* from N2 where the core current is sensed.

* The leaf blocks are supplied next to this file (huira_core, huira_prereg,
* huira_startup, huira_bias, huira_ldo); decks include them ahead of it.

.subckt huira_open VDD VSS PD VBG VBGF VREG VFB GATE PG
Xbias  VDD PD PDB BOOST IBPRE IBLDO IBSU VSS      huira_bias
Xstart VDD VL N2 VBG PD PFB N1 VBG HOLD BOOST IBSU VSS huira_startup
Xpre   VDD VL N2 VBG GATE PG PFB IBPRE HOLD VSS   huira_prereg
Xcore  VL VBGF VBG N2 VE N1 VSS                   huira_core
Xldo   VDD VL VBG VREG VFB IBLDO HOLD BOOST VSS   huira_ldo
.ends huira_open

.subckt huira VDD VSS PD VBG VREG
Xopen VDD VSS PD VBG VBG VREG VREG GATE GATE huira_open
.ends huira
