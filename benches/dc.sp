huira dc bench
* ==============================================================================
* dc.sp -- settled VBG, rail error and supply current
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
Iload  vreg 0      pwl(0 0 85u 0 90u 100u)

.control
save v(vbg) v(vreg) v(x1.xopen.boost) i(Vdd)
let failures = 0

* ------------------------------------------------------------------------------
* Wake, settle, then step the load
* ------------------------------------------------------------------------------
tran 100n 125u
let t_end = time[length(time) - 1]
if t_end < 125u - 1n
  echo "Error: dc: the transient stopped early"
  let failures = failures + 1
end

let supply = -i(Vdd)
let vbg_noload   = -1
let vbg_swing    = -1
let vreg_noload  = -1
let vreg_swing   = -1
let vbg_load     = -1
let vbg_swing_l  = -1
let vreg_load    = -1
let vreg_swing_l = -1
let boost_late   = -1
let idd_noload   = -1
let idd_swing    = -1
meas tran vbg_noload   avg v(vbg)            from=80u to=85u
meas tran vbg_swing    pp  v(vbg)            from=80u to=85u
meas tran vreg_noload  avg v(vreg)           from=80u to=85u
meas tran vreg_swing   pp  v(vreg)           from=80u to=85u
meas tran vbg_load     avg v(vbg)            from=120u to=125u
meas tran vbg_swing_l  pp  v(vbg)            from=120u to=125u
meas tran vreg_load    avg v(vreg)           from=120u to=125u
meas tran vreg_swing_l pp  v(vreg)           from=120u to=125u
meas tran boost_late   max v(x1.xopen.boost) from=80u to=125u
meas tran idd_noload   avg supply            from=80u to=85u
meas tran idd_swing    pp  supply            from=80u to=85u

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
if vbg_noload < 0 | vreg_noload < 0 | vbg_load < 0 | vreg_load < 0
  echo "Error: dc: a settled level was not measured"
  let failures = failures + 1
end
if vbg_swing < 0 | vreg_swing < 0 | vbg_swing_l < 0 | vreg_swing_l < 0 | boost_late < -0.5
  echo "Error: dc: a settling measure failed"
  let failures = failures + 1
end
if vbg_swing > 0.1m | vbg_swing_l > 0.1m | vreg_swing > 0.5m | vreg_swing_l > 0.5m
  echo "Error: dc: VBG or VREG still moving in a measurement window"
  let failures = failures + 1
end
if abs(vbg_noload - 1.2) > 0.1 | abs(vbg_load - 1.2) > 0.1
  echo "Error: dc: VBG is off the working state"
  let failures = failures + 1
end
if boost_late > 0.5
  echo "Error: dc: start-up boost still active after the wake"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failures = 0
  let error_noload = abs(vreg_noload - 1.2)/1.2*100
  let error_load   = abs(vreg_load - 1.2)/1.2*100
  let rail_error   = (error_noload + error_load + abs(error_noload - error_load))/2
  echo "vbg_v = $&vbg_noload"
  let idd_ua       = idd_noload*1e6
  echo "rail_error_pct = $&rail_error"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
