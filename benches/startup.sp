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

.include $ROOT/cells/huira.sp

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    pwl(0 {vdd} 100u {vdd})
Rdd    supply vdd  10
Vpd    pdrive 0    pwl(0 0 1u 0)
Rpd    pdrive pd   1k

X1     vdd 0 pd vbg vreg huira

Cvbg   vbg  0      2p
Creg   vreg 0      100p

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

* Max step 10 ns: with the default, the recovery edge near 1 us stops the run
* with a time step too small in the Q10 array.
tran 20n 100u 0 10n

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
let vbg_start = v(vbg)[0]
let ve_start  = v(x1.xopen.ve)[0]
let n2_start  = v(x1.xopen.n2)[0]
let vl_start  = v(x1.xopen.vl)[0]
echo "startup: at t = 0 VBG $&vbg_start V, VE $&ve_start V, N2 $&n2_start V, VL $&vl_start V"
if vbg_start > 0.05 | ve_start > 0.01
  echo "startup: error, the core was not in its zero-current state at t = 0"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Recovery
* ------------------------------------------------------------------------------
let vce10 = v(x1.xopen.n1) - v(x1.xopen.ve)
let vce11 = v(x1.xopen.n2) - v(x1.xopen.xcore.e11)
let vce_max = max(vecmax(vce10), vecmax(vce11))

let boost_end = -1
meas tran vbg_end   avg v(vbg)             from=95u to=100u
meas tran boost_end avg v(x1.xopen.boost) from=95u to=100u
if vbg_end < 0 | boost_end < -0.5
  echo "startup: error, end values not measured"
  let failures = failures + 1
end
if boost_end > 0.5
  echo "startup: error, start-up boost still active at the end"
  let failures = failures + 1
end
let t_up = -1
meas tran t_up       when v(vbg)=1.164 rise=1
meas tran boost_peak max  v(x1.xopen.boost)
meas tran vl_peak    max  v(x1.xopen.vl)
let t_up_us = t_up*1e6
echo "startup: VBG first reaches 1.164 V at $&t_up_us us, BOOST peak $&boost_peak V, VL peak $&vl_peak V"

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
