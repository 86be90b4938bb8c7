huira startup bench
* ==============================================================================
* startup.sp -- recovery from the zero-current state of the core
* ==============================================================================
* The core is forced into its zero-current state with VDD and VL already up:
* VBG, N1, VB, VE, E11 and X start at 0 V through .ic. N2 is left to the
* initial operating point, where the collector clamp D11 holds it about one
* threshold above VB. Holding N2 at 0 V instead would switch the mirror fully
* on at t = 0, which is not the state under test. The supply is flat at VDD
* from t = 0 (still through 10 ohm), because a ramp cannot coexist with a
* forced state at full supply.
*
* The run is void unless VBG and VE (the core current through R10) start near
* zero, and unless the start-up boost has released at the end.
*
* At 100 us the supply browns out to 0 V for 10 us with 1 us edges, and the
* core starts again from what is left of its charge. The run is made with no
* load and again with 100 uA on the rail, from a mirror sink that fades out
* below about 0.2 V. vce_max_v is the worst of both runs.

.include $ROOT/cells/huira.sp

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
.param iload = 0

Vdd    supply 0    pwl(0 {vdd} 100u {vdd} 101u 0 111u 0 112u {vdd})
Rdd    supply vdd  10
Vpd    pdrive 0    pwl(0 0 1u 0)
Rpd    pdrive pd   1k

X1     vdd 0 pd vbg vreg huira

Cvbg   vbg  0      2p
Creg   vreg 0      100p

Iref   0    lref   {iload}
XMr    lref lref 0 0 sg13_lv_nmos w=20u l=1u
XMl    vreg lref 0 0 sg13_lv_nmos w=20u l=1u

* ------------------------------------------------------------------------------
* Zero-current state
* ------------------------------------------------------------------------------
.ic v(vbg)=0 v(x1.xopen.n1)=0 v(x1.xopen.xcore.vb)=0 v(x1.xopen.ve)=0
+   v(x1.xopen.xcore.e11)=0 v(x1.xopen.xcore.x)=0 v(x1.xopen.vl)=2.2

* KLU solves the forced point. With the default solver it passed dynamic gmin
* stepping only by a narrow margin, and at ss_cold any small change to the
* bias or the LDO mirror made it fail (design failures 4.11).
.option klu

.control
save v(vbg) v(vreg) v(x1.xopen.vl) v(x1.xopen.boost) v(x1.xopen.n1)
+    v(x1.xopen.ve) v(x1.xopen.n2) v(x1.xopen.xcore.e11)
let failures = 0
let vbg_end  = -1
let vce_max  = -1

foreach load 0 100u
  alterparam iload = $load
  if $load eq 100u
    reset
  end

* Max step 10 ns: with the default, the recovery edge near 1 us stops the run
* with a time step too small in the Q10 array.
  tran 20n 150u 0 10n

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
  let vbg_start = v(vbg)[0]
  let ve_start  = v(x1.xopen.ve)[0]
  let n2_start  = v(x1.xopen.n2)[0]
  let vl_start  = v(x1.xopen.vl)[0]
  echo "startup: load $load, at t = 0 VBG $&vbg_start V, VE $&ve_start V, N2 $&n2_start V, VL $&vl_start V"
  if vbg_start > 0.05 | ve_start > 0.01
    echo "startup: error, the core was not in its zero-current state at t = 0"
    let failures = failures + 1
  end

* ------------------------------------------------------------------------------
* Recovery and brown-out
* ------------------------------------------------------------------------------
  let vce10 = v(x1.xopen.n1) - v(x1.xopen.ve)
  let vce11 = v(x1.xopen.n2) - v(x1.xopen.xcore.e11)
  let run_vce = max(vecmax(vce10), vecmax(vce11))
  let vce_max = max(run_vce, vce_max)

  let vbg_first = -1
  let vbg_again = -1
  let boost_end = -1
  let boost_again = -1
  meas tran vbg_first   avg v(vbg)            from=95u  to=100u
  meas tran boost_end   avg v(x1.xopen.boost) from=95u  to=100u
  meas tran vbg_again   avg v(vbg)            from=145u to=150u
  meas tran boost_again avg v(x1.xopen.boost) from=145u to=150u
  if vbg_first < 0 | vbg_again < 0 | boost_end < -0.5 | boost_again < -0.5
    echo "startup: error, end values not measured"
    let failures = failures + 1
  end
  if boost_end > 0.5 | boost_again > 0.5
    echo "startup: error, start-up boost still active at the end"
    let failures = failures + 1
  end
  if abs(vbg_again - 1.2) > 0.06
    echo "startup: error, VBG did not come back after the brown-out"
    let failures = failures + 1
  end
  if $load eq 0
    let vbg_end = vbg_first
  end
  let t_up = -1
  meas tran t_up       when v(vbg)=1.164 rise=1
  meas tran vl_peak    max  v(x1.xopen.vl) from=0 to=100u
  meas tran vl_back    max  v(x1.xopen.vl) from=100u to=150u
  let t_up_us = t_up*1e6
  echo "startup: load $load, VBG first reaches 1.164 V at $&t_up_us us, VL peak $&vl_peak V, after the brown-out $&vl_back V, vce $&run_vce V"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failures = 0
  echo "vbg_v = $&vbg_end"
  echo "vce_max_v = $&vce_max"
else
  echo "startup: $&failures check(s) failed, no figure printed"
end
.endc

.end
