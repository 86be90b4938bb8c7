huira core bench
* ==============================================================================
* core.sp -- VBG of the Brokaw core alone
* ==============================================================================
* VL comes from the corner's VDD through a 33.3k/100k divider, 0.75 VDD behind
* 25 kohm. The core's own current (4 to 17 uA over the corners) then holds VL
* at 2.14 to 2.28 V, where the core's VBG comes within 6 mV of the macro's
* dc.vbg_v, so the core runs on about the headroom that the pre-regulator
* gives it and sees the corner's supply through a real source impedance.
* VBGS is joined to VBG as the top level does. The core also has a
* zero-current state, so the operating point is steered with nodesets and
* checked before VBG is printed.

* ------------------------------------------------------------------------------
* Supply and load
* ------------------------------------------------------------------------------
Vdd    supply 0    dc {vdd}
Ra     supply vl   33.3k
Rb     vl     0    100k

X1     vl vbg vbg n2 ve n1 0 huira_core

* gate load, a kit MIM of about 2 pF
XCload vbg 0       cap_cmim w=36.5u l=36.5u

.nodeset v(vbg)=1.2 v(n1)=1.25 v(n2)=1.25 v(ve)=0.45 v(x1.vb)=1.02
+        v(x1.x)=0.46 v(x1.e11)=0.49

.control
let failures = 0
let vbg_op   = -1
let vb_op    = -1
let il_op    = -1

op
let vbg_op = v(vbg)
let vb_op  = v(x1.vb)
let il_op  = (v(supply) - v(vl))/33.3k - v(vl)/100k
echo "core: VL $&v(vl) V"
echo "core: working point VBG $&vbg_op V, VB $&vb_op V, core current $&il_op A"

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
if vbg_op < 0 | vb_op < 0 | il_op < 0
  echo "Error: core: the operating point was not found"
  let failures = failures + 1
end
if abs(vb_op - 1.02) > 0.1 | il_op < 2u | il_op > 40u
  echo "Error: core: the operating point is not the working one"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
if failures = 0
  echo "vbg_v = $&vbg_op"
end
.endc

.end
