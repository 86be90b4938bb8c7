huira mismatch bench
* ==============================================================================
* mismatch.sp -- settled VBG of one mismatch sample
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

* A charge tolerance of 1e-16 C: with the default, sample 8 of the fixed seed
* stopped at 15.9 us with a time step too small in the Q10 array.
.options chgtol=1e-16

.control
save v(vbg) v(x1.xopen.boost)
let failures = 0

* ------------------------------------------------------------------------------
* Wake and settle
* ------------------------------------------------------------------------------
* The step is held to 10 ns, as in the startup testbench. HOLD releases the
* pass gate while every HBT still carries no current, and with 100 or 20 ns
* steps some samples stopped there with 'timestep too small' on Q10 or Q11.
* VBG is read at 70 to 75 us, because the weak DC path of the pre-regulator
* left one sample still moving by 0.105 mV at 45 to 50 us.
tran 100n 75u 0 10n
let t_end = time[length(time) - 1]
if t_end < 75u - 1n
  echo "Error: mismatch: the transient stopped early"
  let failures = failures + 1
end

let vbg_settle = -1
let vbg_swing  = -1
let boost_late = -1
meas tran vbg_settle avg v(vbg)            from=70u to=75u
meas tran vbg_swing  pp  v(vbg)            from=70u to=75u
meas tran boost_late max v(x1.xopen.boost) from=70u to=75u

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
if vbg_settle < 0 | vbg_swing < 0 | boost_late < -0.5
  echo "Error: mismatch: the settled transient was not measured"
  let failures = failures + 1
end
if vbg_swing > 0.1m
  echo "Error: mismatch: VBG still moving in the measurement window"
  let failures = failures + 1
end
if abs(vbg_settle - 1.2) > 0.1 | boost_late > 0.5
  echo "Error: mismatch: VBG is off the working state"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
if failures = 0
  let vbg_mv = vbg_settle*1000
  echo "vbg_mv = $&vbg_mv"
end
.endc

.end
