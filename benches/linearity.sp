* heron-current linearity: high-range flip rate from 50 nA to 5 uA
* ==========================================================================
*  linearity.sp -- high-range flip rate at seven input currents
* ==========================================================================

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc
.include start_state.inc

.options method=gear reltol=1e-4 klu

* The slowest currents would need 100 us to reach the first flip from the
* window centre, so the integrator starts 50 mV below the upper threshold.
.param iin=50n rng=1 vstart=1.70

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
  let stop = 0.6p / current + periods * 10p / current
  alterparam iin = $&current
  reset
  tran 5n $&stop 0 20n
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
