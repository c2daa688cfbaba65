* heron-current leakage: low-range integrator slope with no input
* ==========================================================================
*  leakage.sp -- zero-input leakage from three start points, low range
* ==========================================================================

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc

.param rng=0 vstart=1.25 inject=0 position=0

* --------------------------------------------------------------------------
*  Sensor capacitance only, and a known test current
* --------------------------------------------------------------------------
* The known current calibrates the slope, so the figure does not lean on
* the drawn capacitance or on the simulator's charge tolerance. A run
* whose calibration is off by more than 30% prints no figure.
vsens    sens_src  0        1.25
rsens    sens_src  sens     1k
csensor  in        sens     10p
* The first 9 us carry a positioning current that ramps VOUT from the
* window centre to the start point, because the operating point can only
* be taken at the centre without a swing on release.
iinject  in        sens     pwl(0 {position} 9u {position} 9.01u {inject})

.include start_state_held.inc
.csparam mim_value={mim_scale}

* The default gmin alone puts picoamperes on IN, so it is lowered too.
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 vntol=1e-8 gmin=1e-15 klu

.save vout in
.control
* Positioning current for VR- + 50 mV, VB and VR+ - 50 mV, each 0.45 V
* on the nominal 1 pF of feedback scaled by the corner's MIM.
let starts = vector(3)
let starts[0] = -50n * mim_value
let starts[1] = 0
let starts[2] = 50n * mim_value
* Results that outlive each run are declared here, in the constant plot.
let worst = 0
let calibrated = 1
let slope_zero = 0
let slope_known = 0
let per_amp = 0
let leak_pa = 0
let feedback_pf = 0
let k = 0
while k lt 3
  let start = starts[k]
  alterparam position = $&start
  alterparam inject = 0
  reset
  tran 1u 0.7m 0 20u
  meas tran v_early find v(vout) at=0.2m
  meas tran v_late find v(vout) at=0.69m
  let slope_zero = (v_late - v_early) / 0.49m
  alterparam inject = 2e-12
  reset
  tran 1u 0.7m 0 20u
  meas tran v_early find v(vout) at=0.2m
  meas tran v_late find v(vout) at=0.69m
  let slope_known = (v_late - v_early) / 0.49m
  let per_amp = (slope_known - slope_zero) / 2e-12
  let leak_pa = slope_zero / per_amp * 1e12
  let feedback_pf = 1e12 / per_amp
  echo "leak_pa_from_$&k = $&leak_pa"
  echo "start_v_from_$&k = $&v_early"
  echo "feedback_pf_from_$&k = $&feedback_pf"
  if abs(feedback_pf - 1.0) > 0.3
    let calibrated = 0
  end
  if abs(leak_pa) > worst
    let worst = abs(leak_pa)
  end
  let k = k + 1
end
if calibrated eq 1
  echo "ileak_pa = $&worst"
end
.endc
.end
