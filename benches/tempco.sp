huira tempco bench
* ==============================================================================
* tempco.sp -- VBG box-method drift over -40 to 105 C
* ==============================================================================

.include $ROOT/cells/huira.sp

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    dc {vdd} pwl(0 0 10u {vdd})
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
save v(vbg) v(x1.xopen.vl) v(x1.xopen.boost)
let failures   = 0
let vbg_top    = 0
let vbg_bottom = 10
let vl_bottom  = 10
let jump       = 0
let first_high = 0
let first_low  = 10
let sweeps     = 0

* ------------------------------------------------------------------------------
* Temperature sweeps
* ------------------------------------------------------------------------------
* A sweep that starts at -40 C finds the zero-current state, so both sweeps
* start at the corner temperature and walk outwards one degree at a time. The
* sweeps run ahead of the transient because an operating point taken after it
* fails to converge.
set start = $temp
foreach stop 105 -40
  if $stop > $start
    dc temp $start $stop 1
  else
    if $stop < $start
      dc temp $start $stop -1
    else
      continue
    end
  end
  let sweeps = sweeps + 1
  wrdata vbg_temp_$stop v(vbg)

  let sweep_max = -1
  let sweep_min = -1
  let vl_min    = -1
  meas dc sweep_max max v(vbg)
  meas dc sweep_min min v(vbg)
  meas dc vl_min    min v(x1.xopen.vl)
  if sweep_max < 0 | sweep_min < 0 | vl_min < 0
    echo "Error: tempco: the sweep towards $stop C was not measured"
    let failures = failures + 1
  end
  let vbg_top    = (vbg_top + sweep_max + abs(vbg_top - sweep_max))/2
  let vbg_bottom = (vbg_bottom + sweep_min - abs(vbg_bottom - sweep_min))/2
  let vl_bottom  = (vl_bottom + vl_min - abs(vl_bottom - vl_min))/2

  let points  = length(v(vbg))
  let first   = v(vbg)[0]
  let steps   = abs(v(vbg)[1,points-1] - v(vbg)[0,points-2])
  let largest = vecmax(steps)
  let jump       = (jump + largest + abs(jump - largest))/2
  let first_high = (first_high + first + abs(first_high - first))/2
  let first_low  = (first_low + first - abs(first_low - first))/2
end

* ------------------------------------------------------------------------------
* Settled transient at the corner temperature
* ------------------------------------------------------------------------------
tran 100n 90u
let t_end = time[length(time) - 1]
if t_end < 90u - 1n
  echo "Error: tempco: the transient stopped early"
  let failures = failures + 1
end

let vbg_settle = -1
let vbg_swing  = -1
let boost_late = -1
meas tran vbg_settle avg v(vbg)            from=85u to=90u
meas tran vbg_swing  pp  v(vbg)            from=85u to=90u
meas tran boost_late max v(x1.xopen.boost) from=85u to=90u
if vbg_settle < 0 | vbg_swing < 0 | boost_late < -0.5
  echo "Error: tempco: the settled transient was not measured"
  let failures = failures + 1
end
if vbg_swing > 0.1m | boost_late > 0.5 | abs(vbg_settle - 1.2) > 0.1
  echo "Error: tempco: the transient did not settle on the working state"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
if sweeps < 1
  echo "Error: tempco: no temperature sweep was run"
  let failures = failures + 1
end
if abs(first_high - vbg_settle) > 0.5m | abs(first_low - vbg_settle) > 0.5m
  echo "Error: tempco: a sweep does not start from the settled state"
  let failures = failures + 1
end
if vbg_bottom < 1.1 | vbg_top > 1.3 | vl_bottom < 1.9 | jump > 1m
  echo "Error: tempco: a sweep left the working state"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
* box method, referred to the nominal 1.2 V
if failures = 0
  let tc = (vbg_top - vbg_bottom)/1.2/145*1e6
  echo "tc_ppm = $&tc"
end
.endc

.end
