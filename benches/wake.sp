huira wake bench
* ==============================================================================
* wake.sp -- supply ramps, power-down pulses and wake-ups
* ==============================================================================
* Run 1 ramps VDD with PD high and then goes through three wakes: PD released
* at 20 us with a 1 us PD pulse 4 us into the wake, PD asserted from the
* settled state at 55 us and released 1 us later in the middle of the decay,
* and a 5 us PD pulse 4 us into a wake released at 91 us. The pulse runs,
* with no load and with 100 uA on the rail, hold PD high through a 10 us
* ramp and release it at 20 us for a single wake after a long power-down,
* then pulse PD from the settled state for 0.1, 0.3, 1, 4.5 and 5 us, 35 us
* apart. Each ready time counts from the last PD release. The ramp runs take
* VDD up in 1, 10, 30 and 200 us with PD held low, the 1 us ramp also with
* 100 uA, and count from VDD within 5 % of its final value. t_ready_us and
* vce_max_v are the worst over every run. The rail load is a mirror sink
* that fades out below about 0.2 V, so it does not pull the unpowered rail
* below ground.

.include $ROOT/cells/huira.sp

.param trise = 10u
.param pdon  = 1
.param chain = 0
.param iload = 0

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    pwl(0 0 {trise} {vdd})
Rdd    supply vdd  10

* run 1 pattern
Vpd    pdrive pmid pwl(0 {vdd*pdon} 20u {vdd*pdon} 20.01u 0 24u 0 24.01u {vdd*pdon}
+                      25u {vdd*pdon} 25.01u 0 55u 0 55.01u {vdd*pdon} 56u {vdd*pdon}
+                      56.01u 0 81u 0 81.01u {vdd*pdon} 82u {vdd*pdon} 82.01u 0
+                      86u 0 86.01u {vdd*pdon} 91u {vdd*pdon} 91.01u 0)

* pulse-run pattern, in series
Vpdc   pmid   0    pwl(0 {vdd*chain} 20u {vdd*chain} 20.01u 0
+                      55u 0 55.01u {vdd*chain} 55.11u {vdd*chain} 55.12u 0
+                      90u 0 90.01u {vdd*chain} 90.31u {vdd*chain} 90.32u 0
+                      125u 0 125.01u {vdd*chain} 126.01u {vdd*chain} 126.02u 0
+                      160u 0 160.01u {vdd*chain} 164.51u {vdd*chain} 164.52u 0
+                      195u 0 195.01u {vdd*chain} 200.01u {vdd*chain} 200.02u 0)
Rpd    pdrive pd   1k

X1     vdd 0 pd vbg vreg huira

Cvbg   vbg  0      2p
Creg   vreg 0      100p

Iref   0    lref   {iload}
XMr    lref lref 0 0 sg13_lv_nmos w=20u l=1u
XMl    vreg lref 0 0 sg13_lv_nmos w=20u l=1u

* KLU factors the matrix of the 256-HBT netlist about 1.7 times faster than
* the default solver here, with the same waveforms. The charge tolerance
* keeps an HBT of the core from stopping the run with a time step too small
* (design failures 4.13 and 4.14).
.option klu
.options chgtol=1e-16

.control
save v(vdd) v(vbg) v(vreg) v(x1.xopen.boost) v(x1.xopen.n1) v(x1.xopen.ve)
+    v(x1.xopen.n2) v(x1.xopen.xcore.e11)
save v(pd)
let worst_ready = 0
let worst_vce = 0
let failures = 0

* ------------------------------------------------------------------------------
* Runs with PD pulses
* ------------------------------------------------------------------------------
* Max step 20 ns, because the 10 ns PD edges need it. The supply starts at
* 0 V, so every node starts at 0 V (uic); KLU found no operating point of the
* unpowered macro at ss_cold with the rail load.
* run 1: three wakes, run 2: pulses with no load, run 3: pulses with 100 uA
foreach run 1 2 3
  if $run = 1
    tran 20n 125u 0 20n uic
    wrdata wake.txt v(vdd) v(pd) v(vbg) v(vreg)
    compose starts values 25.01u 56.01u 91.01u
    compose stops  values 55u    81u    125u
  else
    alterparam pdon = 0
    alterparam chain = 1
    if $run = 2
      alterparam iload = 0
    else
      alterparam iload = 100u
    end
    reset
    tran 20n 235u 0 20n uic
    compose starts values 20.01u 55.12u 90.32u 126.02u 164.52u 200.02u
    compose stops  values 55u    90u    125u   160u    195u    235u
  end

  let vce10 = v(x1.xopen.n1) - v(x1.xopen.ve)
  let vce11 = v(x1.xopen.n2) - v(x1.xopen.xcore.e11)
  let a = vecmax(vce10)
  let b = vecmax(vce11)
  let run_vce = (a + b + abs(a - b))/2
  let worst_vce = (run_vce + worst_vce + abs(run_vce - worst_vce))/2

  * wake windows: release, end of window
  let k = 0
  while k < length(starts)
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
      echo "wake: ready time of wake $&k in run $run not measured"
      let failures = failures + 1
    end
    if boost_end > 0.5
      echo "wake: start-up boost and kick still active at the end of wake $&k in run $run"
      let failures = failures + 1
    end
    if abs(vbg_end - 1.2) > 0.06
      echo "wake: VBG did not come up in wake $&k of run $run"
      let failures = failures + 1
    end
    let ready = (t_set - t_rel)*1e6
    let worst_ready = (ready + worst_ready + abs(ready - worst_ready))/2
    echo "wake: run $run wake $&k ready $&ready us"
    let k = k + 1
  end
  echo "wake: run $run vce $&run_vce V"
end

* ------------------------------------------------------------------------------
* Runs with PD held low through fast and slow ramps
* ------------------------------------------------------------------------------
* case 1 is the 1 us ramp with 100 uA on the rail
alterparam chain = 0
alterparam pdon = 0
foreach case 1 2 3 4 5
  set sink = "0"
  if $case = 1
    set ramp = "1u"
    set sink = "100u"
  end
  if $case = 2
    set ramp = "1u"
  end
  if $case = 3
    set ramp = "10u"
  end
  if $case = 4
    set ramp = "30u"
  end
  if $case = 5
    set ramp = "200u"
  end
  alterparam trise = $ramp
  alterparam iload = $sink
  reset
  if $case = 5
    tran 20n 240u uic
    let t_stop = 240u
  else
    tran 20n 80u uic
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
  echo "wake: PD low, ramp $ramp, load $sink A, ready $&ready us after VDD valid, vce $&run_vce V"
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
