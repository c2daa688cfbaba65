* heron-current linearity: high-range flip rate from 50 nA to 5 uA
* ==========================================================================
*  linearity.sp -- high-range flip rate at seven input currents
* ==========================================================================

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc
.include start_state.inc

.param iin=50n rng=1 vstart=1.25 polarity=1
.csparam mim_value={mim_scale}
.csparam sign_value={polarity}
* Small logic nodes in the flip control and the comparators need a tight
* charge tolerance, or the step control misses an edge at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15
* Latches of the flip control and the kit's cells leave the operating point
* unsolved in some mismatch samples without a path to ground. 1 TOhm on
* every node draws at most a few pA, far below the currents measured here.
.options rshunt=1e12

* Each run is positioned 0.1 V inside its threshold by 5 uA and then timed
* over three flips, two periods. The maximum step is a hundredth of a
* period, so the slow currents ramp in large steps between flips. The
* eighth run is full scale of the other sign, and polarity=-1 turns every
* current round for the negative transfer.
.save flip_up flip_dn vout in xdut.vb xdut.cph xdut.cpl
.control
set wr_singlescale
set wr_vecnames
let currents = vector(8)
let currents[0] = 50n
let currents[1] = 100n
let currents[2] = 200n
let currents[3] = 500n
let currents[4] = 1u
let currents[5] = 2u
let currents[6] = 5u
let currents[7] = -5u
let currents = currents * sign_value
let feedback = 10.5p * mim_value
let flipped = 10p * mim_value
let travel = 0.4
let k = 0
while k lt 8
  let current = currents[k]
  let position = 5u * current / abs(current)
  let period = flipped / abs(current)
  let tpos = travel * feedback / abs(position)
  let stop = tpos + 0.2 * feedback / abs(current) + 2.3 * period
  let longest = min(period / 100, 200n)
  alterparam iin = $&current
  alterparam ipos = $&position
  alterparam tpos = $&tpos
  reset
  tran 5n $&stop 0 $&longest
  rusage tranpoints trantime
  if k eq 6
    let lag = v(in) - v(xdut.vb)
    if sign_value gt 0
      meas tran lag_at_flip find lag when v(xdut.cph)=1.65 rise=1
    else
      meas tran lag_at_flip find lag when v(xdut.cpl)=1.65 rise=1
    end
    let lag_mv = lag_at_flip * 1000
    echo "vin_minus_vb_mv = $&lag_mv"
  end
  wrdata flips_$&k v(flip_up) v(flip_dn)
  let k = k + 1
end
.endc
.end
