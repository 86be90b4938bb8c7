huira model bench, whole macro
* ==============================================================================
* model_vbg.sp -- VBG over temperature and its noise density
* ==============================================================================

.include $ROOT/cells/huira.sp

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    dc {vdd} ac 1 pwl(0 0 10u {vdd})
Rdd    supply vdd  10
Vpd    pdrive 0    dc 0 pwl(0 0 10u {vdd} 12u {vdd} 12.1u 0)
Rpd    pdrive pd   1k

X1     vdd 0 pd vbg vreg huira

Cvbg   vbg  0      2p
Creg   vreg 0      100p
Iload  vreg 0      0

* benches/settled.py replaces these with a settled power-up of the circuit
.nodeset v(vbg)=1.20 v(x1.xopen.vl)=2.18 v(x1.xopen.n1)=1.20 v(x1.xopen.n2)=1.20
.nodeset v(x1.xopen.xcore.vb)=1.03 v(x1.xopen.ve)=0.45 v(x1.xopen.xcore.x)=0.46

.control
set wr_singlescale
let failures = 0

* ------------------------------------------------------------------------------
* Noise density at the corner temperature
* ------------------------------------------------------------------------------
* The noise analysis runs first, because its operating point does not
* converge after the temperature sweeps, and it starts from an operating
* point of its own, without which it does not converge either.
op
noise v(vbg) vdd dec 20 0.1 100k
setplot noise1
wrdata vbg_noise.dat onoise_spectrum
setplot const

* ------------------------------------------------------------------------------
* Temperature sweeps
* ------------------------------------------------------------------------------
* Both sweeps start at the corner temperature and walk outwards one degree at a
* time, as the tempco testbench does, because a sweep that starts at -40 C
* finds the zero-current state.
set start = $temp
if $start < 105
  dc temp $start 105 1
  wrdata vbg_up.dat v(vbg)
end
if $start > -40
  dc temp $start -40 -1
  wrdata vbg_down.dat v(vbg)
end
.endc

.end
