huira stab_prereg bench
* ==============================================================================
* stab_prereg.sp -- pre-regulator loop gain and margins, Tian's method
* ==============================================================================
* The loop is broken between GATE and PG, the gate of MP20, so the AC path
* through CPFB and the DC path through M24 and M25 are both inside T. Vi and
* Ii inject at GATE, the driver side. The LDO, its 100 pF and the load current
* stay connected because they load VL. Both carry no DC, so the working point
* is untouched. T is the return ratio, so its phase starts near 0 deg when
* the feedback is negative at DC.
*
* The margins are taken in loop_margins.inc.

.include $ROOT/cells/huira.sp

.param iload = 0

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    dc {vdd} pwl(0 0 10u {vdd})
Rdd    supply vdd  10
Vpd    pdrive 0    dc 0 pwl(0 0 1u 0)
Rpd    pdrive pd   1k

X1     vdd 0 pd vbg vbg vreg vreg gate pg huira_open

Cvbg   vbg  0      2p
Creg   vreg 0      100p
* The load is a plain current sink, exactly iload with no conductance at the
* working point. In the settling power-up of benches/settled.py it is stepped
* in at 40 to 45 us, after the rail is up; a behavioural sink that faded out
* below 0.6 V made that transient crawl (design failures, section 4.10).
Iload  vreg 0      dc {iload} pwl(0 0 40u 0 45u {iload})

* ------------------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------------------
Vi     gate pg     dc 0 ac 1
Ii     0    gate   dc 0 ac 0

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
.nodeset v(x1.vl)=2.2 v(vbg)=1.2 v(vreg)=1.2

.control
let failures = 0
let working  = 0
let vbg_op   = 0
let vl_op    = 0
let boost_op = 0

op
let vbg_op   = v(vbg)
let vl_op    = v(x1.vl)
let boost_op = v(x1.boost)
echo "stab_prereg: working point VBG $&vbg_op V, VL $&vl_op V"
let working  = (abs(vbg_op - 1.2) lt 0.06) and (abs(vl_op - 2.2) lt 0.2) and (boost_op lt 0.5)
if working = 0
  echo "stab_prereg: error, operating point is not the working one"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Tian's two injections
* ------------------------------------------------------------------------------
if failures = 0
  ac dec 100 0.1 1g
  let v1 = v(gate)
  let i1 = i(vi)
  alter vi ac = 0
  alter ii ac = 1
  ac dec 100 0.1 1g
  let v2 = v(gate)
  let i2 = i(vi)
  let loop  = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
  let gain  = db(loop)
  let phase = 180/pi*cph(loop)
  wrdata loop_gain.txt gain phase
end
.endc

.include $ROOT/benches/loop_margins.inc

.end
