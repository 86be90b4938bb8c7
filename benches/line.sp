huira line bench
* ==============================================================================
* line.sp -- VBG against VDD from 3.6 V down to 2.8 V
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
let failures     = 0
let vbg_nominal  = -1
let vbg_corner   = -1
let vbg_delta_mv = -1
let vdd_min_v    = -1

* ------------------------------------------------------------------------------
* Supply sweep
* ------------------------------------------------------------------------------
* Downwards, so that each point starts from the regulating one above it. The
* sweep runs ahead of the transient because an operating point taken after it
* fails to converge.
dc Vdd 3.6 2.8 -0.01

let vbg_high = -1
let vbg_low  = -1
let vl_low   = -1
let vdd_corner = @vdd[dc]
meas dc vbg_nominal find v(vbg)         at=3.3
meas dc vbg_corner  find v(vbg)         at=$&vdd_corner
meas dc vbg_high    max  v(vbg)         from=3.0 to=3.6
meas dc vbg_low     min  v(vbg)         from=3.0 to=3.6
meas dc vl_low      min  v(x1.xopen.vl) from=3.0 to=3.6
if vbg_nominal < 0 | vbg_corner < 0 | vbg_high < 0 | vbg_low < 0 | vl_low < 0
  echo "Error: line: the sweep was not measured"
  let failures = failures + 1
end

* working state from 3.6 down to 3.0 V (the first 61 points), and no jump
* between neighbours there
let upper = v(vbg)[0,60]
let steps = abs(upper[1,60] - upper[0,59])
let jump  = vecmax(steps)
if vbg_low < 1.1 | vbg_high > 1.3 | vl_low < 1.9 | jump > 1m
  echo "Error: line: the sweep left the working state between 3.0 and 3.6 V"
  let failures = failures + 1
end

* lowest supply that holds VBG within 1 mV of its 3.3 V value
let deviation   = abs(v(vbg) - vbg_nominal)
let worst_below = -1
meas dc worst_below max deviation from=2.8 to=3.3
if worst_below < 0
  echo "Error: line: the deviation below 3.3 V was not measured"
  let failures = failures + 1
end
if worst_below < 1m
  * VBG holds to the end of the sweep, so its end is an upper bound
  let vdd_min_v = 2.8
else
  let vdd_edge = -1
  meas dc vdd_edge when deviation=1m cross=1 from=2.8 to=3.3
  if vdd_edge < 0
    echo "Error: line: the 1 mV edge was not measured"
    let failures = failures + 1
  end
  let vdd_min_v = vdd_edge
end
let vbg_delta_mv = (vbg_high - vbg_low)*1000

* ------------------------------------------------------------------------------
* Settled transient at the corner's supply
* ------------------------------------------------------------------------------
tran 100n 150u
let t_end = time[length(time) - 1]
if t_end < 150u - 1n
  echo "Error: line: the transient stopped early"
  let failures = failures + 1
end

let vbg_settle = -1
let vbg_swing  = -1
let boost_late = -1
meas tran vbg_settle avg v(vbg)            from=145u to=150u
meas tran vbg_swing  pp  v(vbg)            from=145u to=150u
meas tran boost_late max v(x1.xopen.boost) from=145u to=150u
if vbg_settle < 0 | vbg_swing < 0 | boost_late < -0.5
  echo "Error: line: the settled transient was not measured"
  let failures = failures + 1
end
if vbg_swing > 0.1m | boost_late > 0.5 | abs(vbg_settle - 1.2) > 0.1
  echo "Error: line: the transient did not settle on the working state"
  let failures = failures + 1
end
if abs(vbg_corner - vbg_settle) > 0.1m
  echo "Error: line: the sweep differs from the settled transient"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failures = 0
  echo "vbg_delta_mv = $&vbg_delta_mv"
  echo "vdd_min_v = $&vdd_min_v"
end
.endc

.end
