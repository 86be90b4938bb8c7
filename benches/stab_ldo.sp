huira stab_ldo bench
* ==============================================================================
* stab_ldo.sp -- LDO loop gain and margins, Tian's method
* ==============================================================================
* The loop is broken between VREG and VFB. Vi and Ii inject at VREG, which
* keeps the rail capacitor, the bleed and the load current. Both carry no DC,
* so the working point is untouched. T is the return ratio, so its phase
* starts near 0 deg when the feedback is negative at DC.
*
* MP50 headroom (VSD - VDSAT) is printed from the PSP operating point, which
* needs the schematic netlist because extracted devices are renamed.
*
* The margins are taken in loop_margins.inc.

.include $ROOT/cells/huira.sp

.param iload = 0
.param creg  = 100p

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    dc {vdd} pwl(0 0 10u {vdd})
Rdd    supply vdd  10
Vpd    pdrive 0    dc 0 pwl(0 0 1u 0)
Rpd    pdrive pd   1k

X1     vdd 0 pd vbg vbg vreg vfb gate gate huira_open

Cvbg   vbg  0      2p
Creg   vreg 0      {creg}
* The load current fades out below 0.6 V, so that the rail is not pulled
* below ground before it is up. At the working point it is flat, exactly iload
* with no conductance, as a current sink. With it the settling power-up of
* benches/settled.py runs in minutes at ss_cold, where the plain sink of the
* other loop-gain testbenches made it crawl (design failures, section 4.10).
Bload  vreg 0      i = {iload}*min(1, max(0, v(vreg)/0.6))

* ------------------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------------------
Vi     vreg vfb    dc 0 ac 1
Ii     0    vreg   dc 0 ac 0

* ------------------------------------------------------------------------------
* Working point
* ------------------------------------------------------------------------------
* The macro has one operating point: the start-up's weak PFB pull-down
* (huira_startup, XMG7 and XMG8) keeps the zero-current state from being one.
* Newton still failed from rough guesses at some corners, so signoff runs
* this deck through benches/settled.py, which replaces the nodeset below
* with every node of a settled power-up of the same circuit. The nodeset
* below serves a direct run of the deck. The point is checked before the
* sweeps.
.nodeset v(x1.vl)=2.2 v(vbg)=1.2 v(vreg)=1.2 v(vfb)=1.2

.control
let failures = 0
let working  = 0
let vbg_op   = 0
let vl_op    = 0
let boost_op = 0
let headroom = 0
let vsd      = 0
let vdsat    = 0

op
let vbg_op   = v(vbg)
let vl_op    = v(x1.vl)
let boost_op = v(x1.boost)
let vsd      = v(x1.vl) - v(vreg)
let vdsat    = @n.x1.xldo.xmp50.nsg13_hv_pmos[vdss]
let headroom = vsd - vdsat
echo "stab_ldo: MP50 VSD $&vsd V, VDSAT $&vdsat V"
echo "stab_ldo: working point VBG $&vbg_op V, VL $&vl_op V"
let working  = (abs(vbg_op - 1.2) lt 0.06) and (abs(vl_op - 2.2) lt 0.2) and (boost_op lt 0.5)
if working = 0
  echo "stab_ldo: error, operating point is not the working one"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Tian's two injections
* ------------------------------------------------------------------------------
if failures = 0
  ac dec 100 0.1 1g
  let v1 = v(vreg)
  let i1 = i(vi)
  alter vi ac = 0
  alter ii ac = 1
  ac dec 100 0.1 1g
  let v2 = v(vreg)
  let i2 = i(vi)
  let loop  = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
  let gain  = db(loop)
  let phase = 180/pi*cph(loop)
  wrdata loop_gain.txt gain phase
end
.endc

.include $ROOT/benches/loop_margins.inc

.control
if failures = 0
  echo "mp50_vsd_minus_vdsat_v = $&headroom"
end
.endc

.end
