huira core bench
* ==============================================================================
* core.sp -- VBG of the Brokaw core alone
* ==============================================================================
* VL comes from a local 2.25 V source through 1 kohm, near the level that the
* pre-regulator gives, so the core runs on the same headroom as in the macro.
* VBGS is joined to VBG as the top level does. The core also has a
* zero-current state, so the operating point is steered with nodesets and
* checked before VBG is printed.

* ------------------------------------------------------------------------------
* Supply and load
* ------------------------------------------------------------------------------
Vl     supply 0    dc 2.25
Rl     supply vl   1k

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
let il_op  = (v(supply) - v(vl))/1k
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
