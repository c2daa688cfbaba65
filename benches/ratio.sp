* heron-current ratio: gains of both ranges at one flip rate
* ==========================================================================
*  ratio.sp -- high-range and low-range gain for the range ratio
* ==========================================================================

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc
.include start_state.inc

.param iin=2u rng=1 vstart=1.25
.csparam mim_value={mim_scale}
* Small logic nodes in the flip control and the comparators need a tight
* charge tolerance, or the step control misses an edge at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15
* Latches of the flip control and the kit's cells leave the operating point
* unsolved in some mismatch samples without a path to ground. 1 TOhm on
* every node draws at most a few pA, far below the currents measured here.
.options rshunt=1e12

* Both ranges flip at 200 kHz, 40% of full scale, so the loop delay takes
* the same share of each period and cancels in the ratio. Each run is
* positioned 0.1 V below VR+ and timed over three flips. The operating
* point is always taken in the high range, and the low-range run swaps to
* its range after 10 ns, because the operating point in the low range
* fails in some mismatch samples.
.save flip_up flip_dn vout in xdut.vb
.control
set wr_singlescale
set wr_vecnames
let currents = vector(2)
let ranges = vector(2)
let positions = vector(2)
let currents[0] = 2u
let currents[1] = 100n
let ranges[0] = 1
let ranges[1] = 0
let positions[0] = 5u
let positions[1] = 1u
let travel = 0.4
let k = 0
while k lt 2
  let current = currents[k]
  let range = ranges[k]
  let position = positions[k]
  let flipped = (0.5p + 9.5p * range) * mim_value
  let feedback = flipped + 0.5p * mim_value
  let period = flipped / current
  let tpos = travel * feedback / position
  let stop = tpos + 0.2 * feedback / current + 2.3 * period
  let longest = min(period / 100, 200n)
  let swap = 1 - 0.99999999 * (range eq 0)
  alterparam iin = $&current
  alterparam rng_swap = $&swap
  alterparam ipos = $&position
  alterparam tpos = $&tpos
  reset
  tran 5n $&stop 0 $&longest
  rusage tranpoints trantime
  wrdata flips_$&k v(flip_up) v(flip_dn)

  * excursion of IN at the flips, peak and width at half the peak
  meas tran in_rest find v(xdut.vb) at=$&tpos
  meas tran in_high max v(in) from=$&tpos
  meas tran in_low min v(in) from=$&tpos
  let in_mv = (in_high - in_rest) * 1000
  if in_rest - in_low > in_high - in_rest
    let in_mv = (in_low - in_rest) * 1000
  end
  let in_away = abs(v(in) - in_rest)
  let in_half = abs(in_mv) / 2000
  meas tran in_leave when in_away=$&in_half rise=1 from=$&tpos
  meas tran in_back when in_away=$&in_half fall=1 from=$&tpos
  let in_wide_ns = (in_back - in_leave) * 1e9
  echo "in_excursion_mv_$&k = $&in_mv"
  echo "in_excursion_ns_$&k = $&in_wide_ns"
  let k = k + 1
end
.endc
.end
