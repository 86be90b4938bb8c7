huira sequence bench
* ==============================================================================
* sequence.sp -- one PD pulse, supply ramp or brown-out, swept by count
* ==============================================================================
* kind 1: VDD ramps in 10 us with PD high, PD is released at 20 us, and a PD
*         pulse of the given width starts the given moment after that
*         release. A moment past the wake-up time pulses from the settled
*         state, and a width of zero leaves the single wake.
* kind 2: VDD ramps in the given time with PD held low.
* kind 3: VDD ramps in 10 us with PD low, and at 60 us falls to vlow in the
*         given edge time, stays there for the given width and comes back.
* The ready time counts from the last PD release (kind 1) or from VDD back
* within 5 % of its final value (kinds 2 and 3). The rail load is a mirror
* sink that fades out below about 0.2 V, so it does not pull the unpowered
* rail below ground.

.include $ROOT/cells/huira.sp

.param kind   = 1
.param width  = 1u
.param moment = 40u
.param ramp   = 10u
.param edge   = 1u
.param vlow   = 0
.param iload  = 0
.param window = 40u

* ------------------------------------------------------------------------------
* Event times
* ------------------------------------------------------------------------------
.param tramp   = {ramp}
.param tedge   = {edge}
.param vdrop   = {vlow}
.param twindow = {window}
.param tmoment = {moment}
.param trise   = {kind == 2 ? tramp : 10u}
.param pdhigh  = {kind == 1 ? 1 : 0}
.param pdpulse = {kind == 1 && width > 0 ? 1 : 0}
.param trel    = 20u
.param tpulse  = {trel + max(tmoment, 20n)}
.param tbrown  = {kind == 3 ? 60u : 1}
.param tlast   = {kind == 1 ? (pdpulse ? tpulse + width + 20n : trel + 10n) : kind == 2 ? trise : tbrown + 2*tedge + width}
.param tstop   = {tlast + twindow}
.csparam tstop = {tstop}
.csparam tlast = {tlast}
.csparam kind  = {kind}

* ------------------------------------------------------------------------------
* Supply, power-down and loads
* ------------------------------------------------------------------------------
Vdd    supply 0    pwl(0 0 {trise} {vdd} {tbrown} {vdd} {tbrown + tedge} {vdrop}
+                      {tbrown + tedge + width} {vdrop} {tbrown + 2*tedge + width} {vdd})
Rdd    supply vdd  1
Vpd    pdrive 0    pwl(0 {vdd*pdhigh} {trel} {vdd*pdhigh} {trel + 10n} 0 {tpulse} 0
+                      {tpulse + 10n} {vdd*pdpulse} {tpulse + 10n + width} {vdd*pdpulse}
+                      {tpulse + 20n + width} 0)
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
save v(vdd) v(pd) v(vbg) v(vreg) v(x1.xopen.boost) v(x1.xopen.n1) v(x1.xopen.ve)
+    v(x1.xopen.n2) v(x1.xopen.xcore.e11) v(x1.xopen.vl) v(x1.gate) v(x1.xopen.pfb)
let failures = 0

* Max step 20 ns, because the 10 ns PD edges need it. The supply starts at
* 0 V, so every node starts at 0 V (uic); KLU found no operating point of the
* unpowered macro at ss_cold with the rail load.
tran 20n $&tstop 0 20n uic
wrdata sequence.txt v(vdd) v(pd) v(vbg) v(vreg) v(x1.xopen.vl) v(x1.gate)
+    v(x1.xopen.pfb) v(x1.xopen.n2) v(x1.xopen.boost) v(x1.xopen.n1) v(x1.xopen.ve)
+    v(x1.xopen.xcore.e11)

* ------------------------------------------------------------------------------
* Collector-emitter voltage
* ------------------------------------------------------------------------------
let vce10 = v(x1.xopen.n1) - v(x1.xopen.ve)
let vce11 = v(x1.xopen.n2) - v(x1.xopen.xcore.e11)
let vce10_max = vecmax(vce10)
let vce11_max = vecmax(vce11)
let vce_max = (vce10_max + vce11_max + abs(vce10_max - vce11_max))/2
meas tran vl_peak max v(x1.xopen.vl)
meas tran vl_low  min v(x1.xopen.vl)

* ------------------------------------------------------------------------------
* Ready time
* ------------------------------------------------------------------------------
let t_from = tstop - 3u
let vbg_end   = -1
let vreg_end  = -1
let boost_end = -1
let vdd_end   = -1
meas tran vbg_end   avg v(vbg)            from=$&t_from to=$&tstop
meas tran vreg_end  avg v(vreg)           from=$&t_from to=$&tstop
meas tran boost_end avg v(x1.xopen.boost) from=$&t_from to=$&tstop
meas tran vdd_end   avg v(vdd)            from=$&t_from to=$&tstop
if vbg_end < 0 | vreg_end < 0 | boost_end < -0.5 | vdd_end < 0
  echo "sequence: error, end values not measured"
  let failures = failures + 1
end

* kinds 2 and 3 count from the last time VDD rises through 95 %
let t_event = tlast
if kind > 1
  let vdd_valid = 0.95*vdd_end
  let t_event = -1
  meas tran t_event when v(vdd)=$&vdd_valid rise=last
  if t_event < 0
    echo "sequence: error, VDD never valid"
    let failures = failures + 1
  end
end

let band     = abs(v(vbg)/vbg_end - 1)/0.005
let railband = abs(v(vreg)/vreg_end - 1)/0.02
let outside  = (band + railband + abs(band - railband))/2
let t_set = -1
meas tran t_set when outside=1 cross=last
if t_set < 0
  echo "sequence: error, ready time not measured"
  let failures = failures + 1
end
let late  = (t_set - t_event)*1e6
let ready = (late + abs(late))/2

let came_up = 1
if boost_end > 0.5
  echo "sequence: start-up boost still active at the end"
  let came_up = 0
end
if abs(vbg_end - 1.2) > 0.06 | abs(vreg_end - 1.2) > 0.06
  echo "sequence: VBG or the rail did not come up"
  let came_up = 0
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failures = 0
  echo "vce_max_v = $&vce_max"
  echo "t_ready_us = $&ready"
  echo "vl_peak_v = $&vl_peak"
  echo "vl_min_v = $&vl_low"
  echo "came_up = $&came_up"
else
  echo "sequence: $&failures check(s) failed, no figure printed"
end
.endc

.end
