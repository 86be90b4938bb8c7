huira psrr bench
* ==============================================================================
* psrr.sp -- VBG supply rejection at 100 kHz
* ==============================================================================

.include $ROOT/cells/huira.sp

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    dc {vdd} ac 1 pwl(0 0 10u {vdd})
Rdd    supply vdd  10
Vpd    pdrive 0    dc 0 pwl(0 0 10u {vdd} 12u {vdd} 12.1u 0)
Rpd    pdrive pd   1k

X1     vdd 0 pd vbg vreg huira

Cvbg   vbg  0      2p
Creg   vreg 0      100p
Iload  vreg 0      0

* signoff runs this deck through benches/settled.py, which replaces the
* nodesets below with every node of a settled power-up of the same circuit;
* they serve a direct run of the deck. The operating point is still compared
* with a settled transient.
.nodeset v(vbg)=1.20 v(x1.xopen.vl)=2.18 v(x1.xopen.n1)=1.20 v(x1.xopen.n2)=1.20
.nodeset v(x1.xopen.xcore.vb)=1.03 v(x1.xopen.ve)=0.45 v(x1.xopen.xcore.x)=0.46

* The charge tolerance keeps an HBT of the core from stopping the power-up
* with a time step too small at ss_cold (design failures 4.13 and 4.15).
.options chgtol=1e-16

.control
save v(vbg) v(vdd) v(x1.xopen.vl) v(x1.xopen.boost)
let failures = 0
let vbg_op   = -1
let vl_op    = -1
let vbg_db   = 1000
let vdd_db   = 1000

* ------------------------------------------------------------------------------
* Operating point and supply transfer
* ------------------------------------------------------------------------------
* The operating point runs ahead of the transient because one taken after it
* fails to converge. The AC analysis repeats the same operating point.
op
let vbg_op = v(vbg)
let vl_op  = v(x1.xopen.vl)

ac dec 10 10k 1meg

meas ac vbg_db find vdb(vbg) at=100k
meas ac vdd_db find vdb(vdd) at=100k
if vbg_db > 999 | vdd_db > 999
  echo "Error: psrr: the transfer at 100 kHz was not measured"
  let failures = failures + 1
end

* wider sweep for the datasheet curve, from the same operating point
ac dec 10 1 10meg
wrdata psrr.txt vdb(vbg) vdb(vdd)

* ------------------------------------------------------------------------------
* Settled transient
* ------------------------------------------------------------------------------
tran 100n 90u
let t_end = time[length(time) - 1]
if t_end < 90u - 1n
  echo "Error: psrr: the transient stopped early"
  let failures = failures + 1
end

let vbg_settle = -1
let vbg_swing  = -1
let boost_late = -1
meas tran vbg_settle avg v(vbg)            from=85u to=90u
meas tran vbg_swing  pp  v(vbg)            from=85u to=90u
meas tran boost_late max v(x1.xopen.boost) from=85u to=90u

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
if vbg_settle < 0 | vbg_swing < 0 | boost_late < -0.5
  echo "Error: psrr: the settled transient was not measured"
  let failures = failures + 1
end
if vbg_swing > 0.1m | boost_late > 0.5 | abs(vbg_settle - 1.2) > 0.1
  echo "Error: psrr: the transient did not settle on the working state"
  let failures = failures + 1
end
if abs(vbg_op - vbg_settle) > 0.5m | vl_op < 1.9
  echo "Error: psrr: the operating point differs from the settled transient"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
if failures = 0
  let psrr = vdd_db - vbg_db
  echo "vbg_psrr_100k_db = $&psrr"
end
.endc

.end
