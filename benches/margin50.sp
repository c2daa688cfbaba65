* heron-current margin50: landing margin at 50 nA under mismatch
* ==========================================================================
*  margin50.sp -- high-range flips at +50 nA and -50 nA
* ==========================================================================

* The operating point is taken at the window centre, and a positioning
* current carries VO - V(IN) to about 30 mV inside the threshold in the first
* microsecond, so each flip comes after about 6 us instead of 105 us.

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
.param iin=50n rng=1 vstart=1.25
.csparam mim_value={mim_scale}

.save flip_up flip_dn vout in xdut.cph xdut.cpl xdut.xflip.armed xdut.vrp xdut.vrm xdut.vb
.control
set wr_singlescale
set wr_vecnames

* Results that outlive each run, in the constant plot
let currents = vector(2)
let currents[0] = 50n
let currents[1] = -50n
let worst_margin = 1
let complete = 1
let k = 0
while k lt 2
  let current = currents[k]
  let push = current / abs(current) * 0.465 * 10.5p * mim_value / 1u
  alterparam iin = $&current
  alterparam ipos = $&push
  alterparam tpos = 1u
  reset
  tran 2n 12u 0 100n

  * trigger and end of blanking
  let u = v(vout) - v(in)
  let t_trigger = -1
  let t_armed = -1
  if current > 0
    wrdata flips_plus v(flip_up) v(flip_dn)
    meas tran t_trigger when v(xdut.cph)=1.65 rise=1
    let far = v(xdut.vrm) - v(xdut.vb)
    let side = 1
  else
    wrdata flips_minus v(flip_up) v(flip_dn)
    meas tran t_trigger when v(xdut.cpl)=1.65 rise=1
    let far = v(xdut.vrp) - v(xdut.vb)
    let side = -1
  end
  meas tran t_armed when v(xdut.xflip.armed)=1.65 rise=1 from=$&t_trigger
  if t_trigger < 3u | t_armed < t_trigger | t_armed > 11u
    echo "margin50: run $&k has no complete flip after the positioning current"
    let complete = 0
  end
  meas tran u_armed find u at=$&t_armed
  meas tran far_armed find far at=$&t_armed
  meas tran u_trigger find u at=$&t_trigger
  meas tran u_start find u at=2.9u
  let start_mv = u_start * 1000
  let margin_mv = side * (u_armed - far_armed) * 1000
  let trigger_mv = u_trigger * 1000

  echo "far_margin_mv_$&k = $&margin_mv"
  echo "u_start_mv_$&k = $&start_mv"
  echo "u_trigger_mv_$&k = $&trigger_mv"
  if margin_mv < worst_margin * 1000
    let worst_margin = margin_mv / 1000
  end
  let k = k + 1
end

* A run without its flip leaves the worst figure unprinted.
if complete eq 1
  let far_margin = worst_margin * 1000
  echo "far_margin_mv = $&far_margin"
end
.endc
.end
