huira load bench
* ==============================================================================
* load.sp -- rail undershoot, 10 to 100 uA load step
* ==============================================================================
* The 10 uA base load comes in after the macro is up, so the rail is not pulled
* below ground during the supply ramp. The settled 10 uA value is taken just
* before the up step and must agree with the 5 us before it.

.include $ROOT/cells/huira.sp

.param creg = 100p

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    pwl(0 0 10u {vdd})
Rdd    supply vdd  10
Vpd    pdrive 0    pwl(0 0 1u 0)
Rpd    pdrive pd   1k

X1     vdd 0 pd vbg vreg huira

Cvbg   vbg  0      2p
Creg   vreg 0      {creg}
Iload  vreg 0      pwl(0 0 30u 0 35u 10u 80u 10u 85u 100u 120u 100u 125u 10u)

.control
save v(vbg) v(vreg) v(x1.xopen.boost)
save @iload[current]
let failures   = 0
let undershoot = -1

tran 20n 160u
wrdata load.txt v(vreg) @iload[current]

* ------------------------------------------------------------------------------
* Settled 10 uA value
* ------------------------------------------------------------------------------
let vreg_early = -1
let vreg_base  = -1
let vbg_base   = -1
let boost_base = -1
meas tran vreg_early avg v(vreg)             from=70u to=75u
meas tran vreg_base  avg v(vreg)             from=75u to=80u
meas tran vbg_base   avg v(vbg)              from=75u to=80u
meas tran boost_base avg v(x1.xopen.boost) from=75u to=80u
if vreg_early < 0 | vreg_base < 0 | vbg_base < 0 | boost_base < -0.5
  echo "load: error, settled values not measured"
  let failures = failures + 1
end
if abs(vreg_base - 1.2) > 0.06 | abs(vbg_base - 1.2) > 0.06 | boost_base > 0.5
  echo "load: error, macro not in operation before the step"
  let failures = failures + 1
end
if abs(vreg_base - vreg_early) > 2m
  echo "load: error, rail still moving before the step"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Step response
* ------------------------------------------------------------------------------
let vreg_low  = -1
let vreg_high = -1
let vreg_load = -1
meas tran vreg_low  min v(vreg) from=80u  to=120u
meas tran vreg_load avg v(vreg) from=115u to=120u
meas tran vreg_high max v(vreg) from=120u to=160u
if vreg_low < 0 | vreg_high < 0 | vreg_load < 0
  echo "load: error, step response not measured"
  let failures = failures + 1
end
let undershoot = (vreg_base - vreg_low)*1e3
let overshoot  = (vreg_high - vreg_base)*1e3
let regulation = (vreg_base - vreg_load)*1e3
echo "load: settled rail $&vreg_base V at 10 uA, $&regulation mV lower at 100 uA, $&overshoot mV above on the way back"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failures = 0
  echo "undershoot_mv = $&undershoot"
else
  echo "load: $&failures check(s) failed, no figure printed"
end
.endc

.end
