* heron-current ratio: gains of both ranges at 10% and 40% of full scale
* ==========================================================================
*  ratio.sp -- high-range and low-range gain for the range ratio
* ==========================================================================

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc
.include start_state.inc

.param iin=500n rng=1 vstart=1.25

* Each run starts at the window centre and has 15 us more than its flips
* need, for a start-up burst that the rate skips.
* Small logic nodes in the flip control need a tight charge tolerance, or
* the step control misses the Schmitt trigger snapping at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15

.save flip_up flip_dn vout in
.control
set wr_singlescale
set wr_vecnames
let currents = vector(4)
let ranges = vector(4)
let currents[0] = 500n
let currents[1] = 2u
let currents[2] = 25n
let currents[3] = 100n
let ranges[0] = 1
let ranges[1] = 1
let ranges[2] = 0
let ranges[3] = 0
let k = 0
while k lt 4
  let current = currents[k]
  let range = ranges[k]
  let capacitance = 0.5p + 9.5p * range
  let stop = 15u + 0.5 * (capacitance + 0.5p) / current + 2.2 * capacitance / current
  let longest = 20n + 80n * (current lt 300n) * range
  alterparam iin = $&current
  alterparam rng = $&range
  reset
  tran 5n $&stop 0 $&longest
  wrdata flips_$&k v(flip_up) v(flip_dn)
  let k = k + 1
end
.endc
.end
