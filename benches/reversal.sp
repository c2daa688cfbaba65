reversal -- full-scale input reversed inside one blanking, high range
* ==========================================================================
*  reversal.sp -- count lost when the input turns inside a blanking
* ==========================================================================

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc
.include start_state.inc

.param iin=5u rng=1 vstart=1.25
.csparam mim_value={mim_scale}
* Small logic nodes in the flip control and the comparators need a tight
* charge tolerance, or the step control misses an edge at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15
.options rshunt=1e12

* --------------------------------------------------------------------------
*  Up flip at +5 uA, then -5 uA just after it
* --------------------------------------------------------------------------
* The run is positioned 0.1 V below VR+ by 5 uA, so the up flip comes
* about 0.1 V x 10.5 pF / 5 uA after the positioning. The down flip that
* follows waits for the blanking, and the next down flip is an ordinary one
* at the same slope. The reversal is set 50 ns after the up flip's
* estimate, which leaves out the comparator's lag and the landing, so it
* comes a few ns after the up flip's count pulse; the deck prints how many
* as reversal_after_up_ns.
.save vout in xdut.vrp xdut.vrm flip_up flip_dn xdut.sh0 xdut.sh0b xdut.sh1 xdut.sh1b vdda
.control
let feedback = 10.5p * mim_value
let tpos = 0.4 * feedback / 5u
let tflip = tpos + 0.1 * feedback / 5u
let trev = tflip + 50n
let period = 10p * mim_value / 5u
let stop = trev + 0.9u + 1.3 * period
let longest = period / 100
alterparam ipos = 5u
alterparam tpos = $&tpos
alterparam trev = $&trev
alterparam irev = -5u
reset
tran 5n $&stop 0 $&longest
rusage tranpoints trantime

let u = v(vout) - v(in)
let window = v(xdut.vrp)[0] - v(xdut.vrm)[0]
let t_up = -1
let t_first = -1
let t_second = -1
meas tran t_up when v(flip_up)=0.6 cross=1
meas tran t_first when v(flip_dn)=0.6 cross=1
meas tran t_second when v(flip_dn)=0.6 cross=2
if (t_up lt 0) or (t_first lt 0) or (t_second lt 0)
  echo "reversal_meas_failed = 1"
  quit 1
end
let reversed_after = (trev - t_up) * 1e9

* The packet is set by VOUT - V(IN) where the closed high pair breaks
let supply = vecmax(v(vdda))
let on_h0 = (v(xdut.sh0) + (supply - v(xdut.sh0b)) - abs(v(xdut.sh0) - (supply - v(xdut.sh0b)))) / 2
let on_h1 = (v(xdut.sh1) + (supply - v(xdut.sh1b)) - abs(v(xdut.sh1) - (supply - v(xdut.sh1b)))) / 2
let on_any = on_h0 + on_h1
let half = supply / 2
let from_first = t_first - 100n
let from_second = t_second - 100n
let b_first = -1
let b_second = -1
meas tran b_first when on_any=$&half fall=1 from=$&from_first to=$&t_first
meas tran b_second when on_any=$&half fall=1 from=$&from_second to=$&t_second
if (b_first lt 0) or (b_second lt 0)
  echo "reversal_meas_failed = 1"
  quit 1
end
meas tran u_first find u at=$&b_first
meas tran u_second find u at=$&b_second
let lost_reversal = -2 * u_first / window - 1
let lost_ordinary = -2 * u_second / window - 1
echo "reversal_after_up_ns = $&reversed_after"
let u_first_mv = u_first * 1e3
echo "reversal_u_mv = $&u_first_mv"
echo "reversal_count_lost = $&lost_reversal"
echo "ordinary_count_lost = $&lost_ordinary"
.endc
.end
