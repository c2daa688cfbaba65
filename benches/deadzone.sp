* heron-current dead zone: low range at plus and minus 5 pA
* ==========================================================================
*  deadzone.sp -- one low-range count each way at 5 pA
* ==========================================================================

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include start_state_held.inc

.param rng=0 vstart=1.25 inject=5p

* --------------------------------------------------------------------------
*  Sensor capacitance and the test current
* --------------------------------------------------------------------------
* Each run starts at the window centre and lasts 120 ms, so 5 pA on the
* 1 pF of feedback reaches a threshold once, at about 100 ms. A dead zone
* shows as no flip at all. The ramp moves 5 mV a millisecond, so the step
* may grow to 100 us along it. A larger maximum step raises the simulator's
* least step above what a flip needs.
vsens    sens_src  0        1.25
rsens    sens_src  sens     1k
csensor  in        sens     10p
iinject  in        sens     {inject}

.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 vntol=1e-8 gmin=1e-15

.save flip_up flip_dn vout in
.control
set wr_singlescale
set wr_vecnames

alterparam inject = 5p
reset
tran 10u 120m 0 100u
rusage tranpoints trantime
wrdata flips_plus v(flip_up) v(flip_dn)

alterparam inject = -5p
reset
tran 10u 120m 0 100u
rusage tranpoints trantime
wrdata flips_minus v(flip_up) v(flip_dn)
.endc
.end
