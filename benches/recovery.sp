* heron-current recovery: far-side margin and settling after a flip
* ==========================================================================
*  recovery.sp -- one high-range flip at 50 nA and 5 uA, both signs
* ==========================================================================

* Each run starts at the window centre, because the operating point holds
* VOUT while the OTA is open at DC and a start elsewhere swings on release.
* At 50 nA the first flip comes after 105 us, or 116 us with the slow
* corner's larger MIM.

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc
.include start_state.inc

* Small logic nodes in the flip control need a tight charge tolerance, or
* the step control misses the Schmitt trigger snapping at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15
.param iin=50n rng=1 vstart=1.25

.save vout in xdut.cph xdut.cpl xdut.xflip.armed
.control
let currents = vector(4)
let starts = vector(4)
let currents[0] = 50n
let currents[1] = -50n
let currents[2] = 5u
let currents[3] = -5u
let starts[0] = 1.25
let starts[1] = 1.25
let starts[2] = 1.25
let starts[3] = 1.25
let stops = vector(4)
let stops[0] = 130u
let stops[1] = 130u
let stops[2] = 3.2u
let stops[3] = 3.2u
let worst_margin = 1
let worst_recovery = 0
let k = 0
while k lt 4
  let current = currents[k]
  let start = starts[k]
  alterparam iin = $&current
  alterparam vstart = $&start
  reset
  let stop = stops[k]
  let longest = 10n + 90n * (abs(current) lt 1u)
  tran 2n $&stop 0 $&longest

  * trigger and end of blanking
  let u = v(vout) - v(in)
  if current > 0
    meas tran t_trigger when v(xdut.cph)=1.65 rise=1
    let edge = -0.5
    let side = 1
  else
    meas tran t_trigger when v(xdut.cpl)=1.65 rise=1
    let edge = 0.5
    let side = -1
  end
  meas tran t_armed when v(xdut.xflip.armed)=1.65 rise=1 from=$&t_trigger
  meas tran u_armed find u at=$&t_armed
  let margin_mv = side * (u_armed - edge) * 1000
  let blank_ns = (t_armed - t_trigger) * 1e9

  * settling onto the new ramp
  let t_fit1 = t_trigger + 1.2u
  let t_fit2 = t_trigger + 1.6u
  meas tran u_fit1 find u at=$&t_fit1
  meas tran u_fit2 find u at=$&t_fit2
  let error = abs(u - u_fit1 - (time - t_fit1) * (u_fit2 - u_fit1) / 0.4u)
  meas tran t_settled when error=2m fall=last from=$&t_trigger to=$&t_fit1
  let recovery_ns = (t_settled - t_trigger) * 1e9

  echo "far_margin_mv_$&k = $&margin_mv"
  echo "blanking_ns_$&k = $&blank_ns"
  echo "recovery_ns_$&k = $&recovery_ns"
  if margin_mv < worst_margin * 1000
    let worst_margin = margin_mv / 1000
  end
  if recovery_ns > worst_recovery
    let worst_recovery = recovery_ns
  end
  let k = k + 1
end
let far_margin = worst_margin * 1000
echo "far_margin_mv = $&far_margin"
echo "recovery_ns = $&worst_recovery"
.endc
.end
