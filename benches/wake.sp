huira wake bench
* ==============================================================================
* wake.sp -- supply ramps, power-down pulses and wake-ups
* ==============================================================================
* Run 1 ramps VDD with PD high and then goes through three wakes: PD released
* at 20 us with a 1 us PD pulse 4 us into the wake, PD asserted from the
* settled state at 55 us and released 1 us later in the middle of the decay,
* and a 5 us PD pulse 4 us into the wake released at 91 us. Each ready time
* counts from the last PD release. The other runs ramp VDD in 10, 30 and
* 200 us with PD held low; their ready time counts from VDD within 5 % of its
* final value. t_ready_us and vce_max_v are the worst over every run.

.include $ROOT/cells/huira.sp

.param trise = 10u
.param pdon  = 1

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    pwl(0 0 {trise} {vdd})
Rdd    supply vdd  10
Vpd    pdrive 0    pwl(0 {vdd*pdon} 20u {vdd*pdon} 20.01u 0 24u 0 24.01u {vdd*pdon}
+                      25u {vdd*pdon} 25.01u 0 55u 0 55.01u {vdd*pdon} 56u {vdd*pdon}
+                      56.01u 0 81u 0 81.01u {vdd*pdon} 82u {vdd*pdon} 82.01u 0
+                      86u 0 86.01u {vdd*pdon} 91u {vdd*pdon} 91.01u 0)
Rpd    pdrive pd   1k

X1     vdd 0 pd vbg vreg huira

Cvbg   vbg  0      2p
Creg   vreg 0      100p

.control
save v(vdd) v(vbg) v(vreg) v(x1.xopen.boost) v(x1.xopen.n1) v(x1.xopen.ve)
+    v(x1.xopen.n2) v(x1.xopen.xcore.e11)
save v(pd)
let worst_ready = 0
let worst_vce = 0
let failures = 0

* ------------------------------------------------------------------------------
* Run 1: ramp with PD high, then three wakes with PD pulses
* ------------------------------------------------------------------------------
* Max step 20 ns, because the 10 ns PD edges need it.
tran 20n 125u 0 20n
wrdata wake.txt v(vdd) v(pd) v(vbg) v(vreg)
let vce10 = v(x1.xopen.n1) - v(x1.xopen.ve)
let vce11 = v(x1.xopen.n2) - v(x1.xopen.xcore.e11)
let a = vecmax(vce10)
let b = vecmax(vce11)
let run_vce = (a + b + abs(a - b))/2
let worst_vce = (run_vce + worst_vce + abs(run_vce - worst_vce))/2

* wake windows: release, end of window
compose starts values 25.01u 56.01u 91.01u
compose stops  values 55u    81u    125u
let k = 0
while k < 3
  let t_rel  = starts[k]
  let t_stop = stops[k]
  let t_from = t_stop - 3u
  let vbg_end   = -1
  let vreg_end  = -1
  let boost_end = -1
  meas tran vbg_end   avg v(vbg)            from=$&t_from to=$&t_stop
  meas tran vreg_end  avg v(vreg)           from=$&t_from to=$&t_stop
  meas tran boost_end avg v(x1.xopen.boost) from=$&t_from to=$&t_stop
  let band = abs(v(vbg)/vbg_end - 1)/0.005
  let railband = abs(v(vreg)/vreg_end - 1)/0.02
  let outside = (band + railband + abs(band - railband))/2
  let t_set = -1
  meas tran t_set when outside=1 cross=last from=$&t_rel to=$&t_stop
  if t_set < t_rel | vbg_end < 0 | vreg_end < 0 | boost_end < -0.5
    echo "wake: ready time of wake $&k in run 1 not measured"
    let failures = failures + 1
  end
  if boost_end > 0.5
    echo "wake: start-up boost and kick still active at the end of wake $&k"
    let failures = failures + 1
  end
  if abs(vbg_end - 1.2) > 0.06
    echo "wake: VBG did not come up in wake $&k of run 1"
    let failures = failures + 1
  end
  let ready = (t_set - t_rel)*1e6
  let worst_ready = (ready + worst_ready + abs(ready - worst_ready))/2
  echo "wake: run 1 wake $&k ready $&ready us"
  let k = k + 1
end
echo "wake: run 1 vce $&run_vce V"

* ------------------------------------------------------------------------------
* Runs 2 to 4: PD held low through fast and slow ramps
* ------------------------------------------------------------------------------
foreach ramp 10u 30u 200u
  alterparam trise = $ramp
  alterparam pdon = 0
  reset
  if $ramp eq 200u
    tran 20n 240u
    let t_stop = 240u
  else
    tran 20n 80u
    let t_stop = 80u
  end
  let vce10 = v(x1.xopen.n1) - v(x1.xopen.ve)
  let vce11 = v(x1.xopen.n2) - v(x1.xopen.xcore.e11)
  let a = vecmax(vce10)
  let b = vecmax(vce11)
  let run_vce = (a + b + abs(a - b))/2
  let worst_vce = (run_vce + worst_vce + abs(run_vce - worst_vce))/2

  let t_from = t_stop - 3u
  let vbg_end   = -1
  let vreg_end  = -1
  let boost_end = -1
  let vdd_end   = -1
  meas tran vbg_end  avg v(vbg)  from=$&t_from to=$&t_stop
  meas tran vreg_end avg v(vreg) from=$&t_from to=$&t_stop
  meas tran boost_end avg v(x1.xopen.boost) from=$&t_from to=$&t_stop
  meas tran vdd_end avg v(vdd) from=$&t_from to=$&t_stop
  let t_valid = -1
  let vdd_valid = 0.95*vdd_end
  meas tran t_valid when v(vdd)=$&vdd_valid cross=1
  let band = abs(v(vbg)/vbg_end - 1)/0.005
  let railband = abs(v(vreg)/vreg_end - 1)/0.02
  let outside = (band + railband + abs(band - railband))/2
  let t_set = -1
  meas tran t_set when outside=1 cross=last
  if t_set < 0 | t_valid < 0 | vbg_end < 0 | vreg_end < 0 | boost_end < -0.5
    echo "wake: ready time not measured with PD low, ramp $ramp"
    let failures = failures + 1
  end
  if boost_end > 0.5
    echo "wake: start-up boost and kick still active at the end, ramp $ramp"
    let failures = failures + 1
  end
  if abs(vbg_end - 1.2) > 0.06
    echo "wake: VBG did not come up with PD low, ramp $ramp"
    let failures = failures + 1
  end
  let late = (t_set - t_valid)*1e6
  let ready = (late + abs(late))/2
  let worst_ready = (ready + worst_ready + abs(ready - worst_ready))/2
  echo "wake: PD low, ramp $ramp ready $&ready us after VDD valid, vce $&run_vce V"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failures = 0
  echo "t_ready_us = $&worst_ready"
  echo "vce_max_v = $&worst_vce"
else
  echo "wake: $&failures check(s) failed, no figure printed"
end
.endc

.end
