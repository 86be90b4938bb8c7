huira iq bench
* ==============================================================================
* iq.sp -- settled supply current with no load
* ==============================================================================

.include $ROOT/cells/huira.sp

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    pwl(0 0 10u {vdd})
Rdd    supply vdd  10
Vpd    pdrive 0    pwl(0 0 10u {vdd} 12u {vdd} 12.1u 0)
Rpd    pdrive pd   1k

X1     vdd 0 pd vbg vreg huira

Cvbg   vbg  0      2p
Creg   vreg 0      100p
Iload  vreg 0      0

.control
save v(vbg) v(vreg) i(Vdd) v(x1.xopen.boost) v(x1.xopen.hold)
let failures = 0

* ------------------------------------------------------------------------------
* Wake and settle
* ------------------------------------------------------------------------------
tran 100n 85u
let supply = -i(Vdd)
let t_end = time[length(time) - 1]
if t_end < 85u - 1n
  echo "Error: iq: the transient stopped early"
  let failures = failures + 1
end

let idd_early  = -1
let idd_late   = -1
let idd_swing  = -1
let vbg_settle = -1
let vbg_swing  = -1
let vreg_swing = -1
let boost_late = -1
let hold_late  = -1
meas tran idd_early  avg supply              from=75u to=80u
meas tran idd_late   avg supply              from=80u to=85u
meas tran idd_swing  pp  i(Vdd)            from=80u to=85u
meas tran vbg_settle avg v(vbg)            from=80u to=85u
meas tran vbg_swing  pp  v(vbg)            from=80u to=85u
meas tran vreg_swing pp  v(vreg)           from=80u to=85u
meas tran boost_late max v(x1.xopen.boost) from=80u to=85u
meas tran hold_late  max v(x1.xopen.hold)  from=80u to=85u

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
if idd_early < 0 | idd_late < 0 | idd_swing < 0 | vbg_settle < 0
  echo "Error: iq: the settled current was not measured"
  let failures = failures + 1
end
if vbg_swing < 0 | vreg_swing < 0 | boost_late < -0.5 | hold_late < -0.5
  echo "Error: iq: a settling measure failed"
  let failures = failures + 1
end
if abs(idd_late - idd_early) > 0.01*idd_late | idd_swing > 0.02*idd_late
  echo "Error: iq: the supply current is still moving"
  let failures = failures + 1
end
if vbg_swing > 0.1m | vreg_swing > 0.5m
  echo "Error: iq: VBG or VREG still moving in the measurement window"
  let failures = failures + 1
end
if abs(vbg_settle - 1.2) > 0.1 | boost_late > 0.5 | hold_late > 0.5
  echo "Error: iq: the macro is not on its working state"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
if failures = 0
  let idd_ua = idd_late*1e6
  echo "idd_ua = $&idd_ua"
end
.endc

.end
