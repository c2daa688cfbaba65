* heron-current linearity: high-range flip rate from 50 nA to 5 uA
* ==========================================================================
*  linearity.sp -- high-range flip rate at seven input currents
* ==========================================================================

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc
.include start_state.inc

* Small logic nodes in the flip control need a tight charge tolerance, or
* the step control misses the Schmitt trigger snapping at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15

* The integrator starts at the window centre. A start near a threshold would
* be quicker, but the operating point holds VOUT while the OTA is open at DC,
* and away from the centre the first microsecond then swings far enough to
* flip. The slow currents get a longer maximum step while they ramp, and
* every run has 15 us more for a start-up burst, which the rate skips.
.param iin=50n rng=1 vstart=1.25

.save flip_up flip_dn vout in xdut.vb xdut.cph
.control
set wr_singlescale
set wr_vecnames
let currents = vector(7)
let currents[0] = 50n
let currents[1] = 100n
let currents[2] = 200n
let currents[3] = 500n
let currents[4] = 1u
let currents[5] = 2u
let currents[6] = 5u
let k = 0
while k lt 7
  let current = currents[k]
  let periods = 2.2 - (current lt 150n)
  let stop = 15u + 5.25p / current + periods * 10p / current
  let longest = 20n + 80n * (current lt 300n)
  alterparam iin = $&current
  reset
  tran 5n $&stop 0 $&longest
  if k eq 6
    let lag = v(in) - v(xdut.vb)
    meas tran lag_at_flip find lag when v(xdut.cph)=1.65 rise=1
    let lag_mv = lag_at_flip * 1000
    echo "vin_minus_vb_mv = $&lag_mv"
  end
  wrdata flips_$&k v(flip_up) v(flip_dn)
  let k = k + 1
end
.endc
.end
