* heron-current startup: settling after power-up and from extreme states
* ==========================================================================
*  startup.sp -- supply ramp with a late bias, and release from either rail
* ==========================================================================

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc

* The post step holds the settled rate to 2 uA over 10 pF x 1 V, scaled by
* the corner's MIM, so iin and rng change only together with it.
.param iin=2u rng=1 vstart=1.25
* Small logic nodes in the flip control and the comparators need a tight
* charge tolerance, or the step control misses an edge at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15
* Latches of the flip control and the kit's cells leave the operating point
* unsolved in some mismatch samples without a path to ground. 1 TOhm on
* every node draws at most a few pA, far below the currents measured here.
.options rshunt=1e12

* --------------------------------------------------------------------------
*  Start states
* --------------------------------------------------------------------------
* The power-up case starts from dead supplies, so its output starts at zero
* too. The other two hold VOUT at a rail with the supplies up and then let go.
.include start_state.inc

.save flip_up flip_dn vout in xdut.xcore.cha xdut.xcore.chb xdut.xflip.phase
.control
set wr_singlescale
set wr_vecnames

* late bias
alterparam supply_start = 0
alterparam supply_ramp = 2u
alterparam bias_start = 0
alterparam bias_delay = 7u
alterparam vstart = 0
reset
tran 5n 40u 0 20n
wrdata flips_late_bias v(flip_up) v(flip_dn)

* output at ground
alterparam supply_start = 1
alterparam supply_ramp = 1n
alterparam bias_start = 2u
alterparam bias_delay = 0
alterparam vstart = 0.05
reset
tran 5n 36u 0 20n
wrdata flips_low_rail v(flip_up) v(flip_dn)
let across = v(xdut.xcore.cha) - v(xdut.xcore.chb)
meas tran low_rail_vc_10ns find across at=10n
meas tran t_first when v(xdut.xflip.phase)=1.65 cross=1 from=5n
let t_before = t_first - 1n
meas tran low_rail_vc_first_flip find across at=$&t_before

* output at the analog supply
alterparam vstart = 3.2
reset
tran 5n 36u 0 20n
wrdata flips_high_rail v(flip_up) v(flip_dn)
let across = v(xdut.xcore.cha) - v(xdut.xcore.chb)
meas tran high_rail_vc_10ns find across at=10n
meas tran t_first when v(xdut.xflip.phase)=1.65 cross=1 from=5n
let t_before = t_first - 1n
meas tran high_rail_vc_first_flip find across at=$&t_before
.endc
.end
