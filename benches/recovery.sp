* heron-current recovery: far-side margin and settling after a flip
* ==========================================================================
*  recovery.sp -- one high-range flip at 50 nA and 5 uA, both signs
* ==========================================================================

* Each run takes its operating point at the window centre, because the OTA
* is open at DC and a start elsewhere swings on release. A positioning
* current then carries the 50 nA runs to about 30 mV inside the threshold
* in the first microsecond, so the flip comes after about 6 us instead of
* 105 us. The 5 uA runs ramp from the centre.

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc
.include start_state.inc

* Small logic nodes in the flip control and the comparators need a tight
* charge tolerance, or the step control misses an edge at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15
* Latches of the flip control and the kit's cells leave the operating point
* unsolved in some mismatch samples without a path to ground. 1 TOhm on
* every node draws at most a few pA, far below the currents measured here.
.options rshunt=1e12
.param iin=50n rng=1 vstart=1.25 full_only=0
.csparam full_scale_only={full_only}
.csparam mim_value={mim_scale}

.save vout in xdut.cph xdut.cpl xdut.xflip.armed xdut.vrp xdut.vrm xdut.vb
+ xdut.xcmphi.p1l xdut.xcmphi.p1r xdut.xcmplo.p1l xdut.xcmplo.p1r
.control
let currents = vector(4)
let currents[0] = 50n
let currents[1] = -50n
let currents[2] = 5u
let currents[3] = -5u
let stops = vector(4)
let stops[0] = 11u
let stops[1] = 11u
let stops[2] = 3.2u
let stops[3] = 3.2u

* Results that outlive each run, in the constant plot. With full_only=1
* only the two full-scale runs are made, for the mismatch samples.
let worst_margin = 1
let worst_load = 1
let worst_recovery = 0
let complete = 1
let k = 2 * full_scale_only
while k lt 4
  let current = currents[k]
  let slow_ramp = abs(current) lt 1u
  let push = slow_ramp * (current / abs(current) * 0.465 * 10.5p * mim_value / 1u)
  let hold = 1n + slow_ramp * (1u - 1n)
  let quiet = 3u * slow_ramp
  alterparam iin = $&current
  alterparam ipos = $&push
  alterparam tpos = $&hold
  reset
  let stop = stops[k]
  let longest = 10n + 90n * slow_ramp
  tran 2n $&stop 0 $&longest

  * trigger and end of blanking
  let u = v(vout) - v(in)
  let t_trigger = -1
  let t_armed = -1
  * The far comparator's first-stage differential, positive away from its
  * trip
  if current > 0
    meas tran t_trigger when v(xdut.cph)=1.65 rise=1
    let far = v(xdut.vrm) - v(xdut.vb)
    let side = 1
    let far_load = v(xdut.xcmplo.p1r) - v(xdut.xcmplo.p1l)
  else
    meas tran t_trigger when v(xdut.cpl)=1.65 rise=1
    let far = v(xdut.vrp) - v(xdut.vb)
    let side = -1
    let far_load = v(xdut.xcmphi.p1l) - v(xdut.xcmphi.p1r)
  end
  meas tran t_armed when v(xdut.xflip.armed)=1.65 rise=1 from=$&t_trigger
  if t_trigger < quiet | t_armed < t_trigger
    echo "recovery: run $&k has no flip after the positioning current"
    let complete = 0
  end
  meas tran u_armed find u at=$&t_armed
  meas tran far_armed find far at=$&t_armed
  let margin_mv = side * (u_armed - far_armed) * 1000
  meas tran load_armed find far_load at=$&t_armed
  let load_mv = load_armed * 1000
  let blank_ns = (t_armed - t_trigger) * 1e9

  * VB kick during the blanking
  let t_before = t_trigger - 5n
  meas tran vb_before find v(xdut.vb) at=$&t_before
  meas tran vb_high max v(xdut.vb) from=$&t_trigger to=$&t_armed
  meas tran vb_low min v(xdut.vb) from=$&t_trigger to=$&t_armed
  let kick_mv = (vb_high - vb_before) * 1000
  if vb_before - vb_low > vb_high - vb_before
    let kick_mv = (vb_low - vb_before) * 1000
  end

  * excursion of IN at the flip, peak and width at half the peak
  meas tran in_high max v(in) from=$&t_trigger to=$&t_armed
  meas tran in_low min v(in) from=$&t_trigger to=$&t_armed
  let in_mv = (in_high - vb_before) * 1000
  if vb_before - in_low > in_high - vb_before
    let in_mv = (in_low - vb_before) * 1000
  end
  let in_away = abs(v(in) - vb_before)
  let in_half = abs(in_mv) / 2000
  meas tran in_leave when in_away=$&in_half rise=1 from=$&t_trigger to=$&t_armed
  meas tran in_back when in_away=$&in_half fall=last from=$&t_trigger to=$&t_armed
  let in_wide_ns = (in_back - in_leave) * 1e9

  * settling onto the new ramp
  let t_fit1 = t_trigger + 1.2u
  let t_fit2 = t_trigger + 1.6u
  meas tran u_fit1 find u at=$&t_fit1
  meas tran u_fit2 find u at=$&t_fit2
  let error = abs(u - u_fit1 - (time - t_fit1) * (u_fit2 - u_fit1) / 0.4u)
  meas tran t_settled when error=2m fall=last from=$&t_trigger to=$&t_fit1
  let recovery_ns = (t_settled - t_trigger) * 1e9

  echo "far_margin_mv_$&k = $&margin_mv"
  echo "far_load_mv_$&k = $&load_mv"
  echo "blanking_ns_$&k = $&blank_ns"
  echo "vb_kick_mv_$&k = $&kick_mv"
  echo "recovery_ns_$&k = $&recovery_ns"
  echo "in_excursion_mv_$&k = $&in_mv"
  echo "in_excursion_ns_$&k = $&in_wide_ns"
  if margin_mv < worst_margin * 1000
    let worst_margin = margin_mv / 1000
  end
  if load_mv < worst_load * 1000
    let worst_load = load_mv / 1000
  end
  if recovery_ns > worst_recovery
    let worst_recovery = recovery_ns
  end
  let k = k + 1
end

* A run without its flip leaves the worst figures unprinted.
if complete eq 1
  let far_margin = worst_margin * 1000
  let worst_load_mv = worst_load * 1000
  echo "far_margin_mv = $&far_margin"
  echo "far_load_mv = $&worst_load_mv"
  echo "recovery_ns = $&worst_recovery"
end
.endc
.end
