* heron-current model blocks: zero-input current of the low range
* ==========================================================================
*  leakage.sp -- low-range integrator slope with no input
* ==========================================================================

.include ../../spice/heron_afe.spice
.include ../supplies.inc
.include ../fixture.inc

.param rng=0 vstart=1.25 inject=0 position=0

* ==========================================================================
*  Sensor capacitance only, and a known test current
* ==========================================================================
* The known current calibrates the slope, so the result does not lean on
* the drawn capacitance or on the charge tolerance. The first 9 us carry
* a positioning current from the window centre to the start point.
vsens    sens_src  0        1.25
rsens    sens_src  sens     1k
csensor  in        sens     10p
iinject  in        sens     pwl(0 {position} 9u {position} 9.01u {inject})

.include ../start_state_held.inc
.csparam mim_value={mim_scale}

* The default gmin alone puts picoamperes on IN, so it is lowered too.
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 vntol=1e-8 gmin=1e-15 klu

* ==========================================================================
*  Three start points across the window
* ==========================================================================
* Start points are VR- + 50 mV, VB and VR+ - 50 mV, each 0.45 V on the
* nominal 1 pF of feedback scaled by the corner's MIM.
.save vout in
.control
let starts = vector(3)
let starts[0] = -50n * mim_value
let starts[1] = 0
let starts[2] = 50n * mim_value
let k = 0
while k lt 3
  let start = starts[k]
  alterparam position = $&start
  alterparam inject = 0
  reset
  tran 1u 0.7m 0 20u
  rusage tranpoints trantime
  meas tran v_early find v(vout) at=0.2m
  meas tran v_late find v(vout) at=0.69m
  let slope = (v_late - v_early) / 0.49m
  echo "start_$&k = $&v_early"
  echo "slope_zero_$&k = $&slope"

  alterparam inject = 2e-12
  reset
  tran 1u 0.7m 0 20u
  rusage tranpoints trantime
  meas tran v_early find v(vout) at=0.2m
  meas tran v_late find v(vout) at=0.69m
  let slope = (v_late - v_early) / 0.49m
  echo "slope_known_$&k = $&slope"
  let k = k + 1
end
.endc
.end
