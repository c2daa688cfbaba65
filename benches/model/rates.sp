* heron-current model blocks: transistor flip rates at the model check points
* ==========================================================================
*  rates.sp -- heron_afe flip rate at two currents in each range
* ==========================================================================

.include ../../spice/heron_afe.spice
.include ../supplies.inc
.include ../fixture.inc
.include ../sensor.inc
.include ../start_state_held.inc

.param iin=2u rng=1 vstart=1.25
* Replaced by the capacitances that the capacitance deck measured, so that
* the runs are positioned and timed for the core as it is.
.param c_hi_run=10p c_lo_run=0.5p c_fix_run=0.5p
.csparam c_hi_run={c_hi_run}
.csparam c_lo_run={c_lo_run}
.csparam c_fix_run={c_fix_run}
* Small logic nodes in the flip control and the comparators need a tight
* charge tolerance, or the step control misses an edge at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15
* Latches of the flip control and the kit's cells leave the operating point
* unsolved in some mismatch samples without a path to ground. 1 TOhm on
* every node draws at most a few pA, far below the currents measured here.
.options rshunt=1e12

* ==========================================================================
*  Positioned runs
* ==========================================================================
* Each run is ramped by ipos to 0.1 V below VR+ and then approaches the
* first flip at its own steady slope, so every flip after it lands where
* the converter's flips land. The high range is timed over two periods,
* because its flips alternate between two landings (every unit has its
* bottom plate on plate B) and one period reads about 0.15% off their
* mean. The low range needs one. The low-range runs take their operating
* point in the low range, because a swap after the operating point flips
* twice at the start and shortens the first period by about 3%.
.save flip_up flip_dn
.control
set wr_singlescale
set wr_vecnames
let currents = vector(4)
let currents[0] = 50n
let currents[1] = 2u
let currents[2] = 5n
let currents[3] = 200n
let ranges = vector(4)
let ranges[0] = 1
let ranges[1] = 1
let ranges[2] = 0
let ranges[3] = 0
let travel = 0.4
* model_blocks.py runs each point in an ngspice run of its own, with k set
* to the point and the bound to the next one, because after a run and a
* reset every later operating point needed ngspice's transient fallback.
* The runs hold VOUT and IN by initial conditions (start_state_held.inc):
* with the start switch the low-range operating point of the extracted core
* with a doubled low unit did not converge at tt even by that fallback, and
* each run is positioned by its own ramp before it is timed.
let k = 0
while k lt 4
  let current = currents[k]
  let range = ranges[k]
  let position = 1u + 4u * range
  let flips = 2 + range
  let flipped = c_lo_run + (c_hi_run - c_lo_run) * range
  let feedback = flipped + c_fix_run
  let period = flipped / current
  let tpos = travel * feedback / position
  let stop = tpos + 0.2 * feedback / current + (flips - 0.7) * period
  let longest = min(period / 100, 200n)
  alterparam iin = $&current
  alterparam rng = $&range
  alterparam ipos = $&position
  alterparam tpos = $&tpos
  reset
  tran 5n $&stop 0 $&longest
  rusage tranpoints trantime
  echo "flips_expected_$&k = $&flips"
  wrdata rates_$&k v(flip_up) v(flip_dn)
  let k = k + 1
end
.endc
.end
