comparator bench
* ==========================================================================
*  comparator.sp -- delay, trip point and flip recovery of both comparators
* ==========================================================================

* --------------------------------------------------------------------------
*  Supplies, bias and references
* --------------------------------------------------------------------------
vdda_hi   vdda_hi  0        {vdd}
vdda_lo   vdda_lo  0        {vdd}

ibias_hi  0        ibn      dc 2u
rbias_hi  ibn      0        50meg
ibias_lo  ibp      0        dc 2u
rbias_lo  ibp      vdda_lo  50meg

vref      vref     0        2.0
rtop      vref     vrp      25k
rupper    vrp      vb       50k
rlower    vb       vrm      50k
rbottom   vrm      0        75k

vin       in_src   0        1.25
rin       in_src   in       5k

* --------------------------------------------------------------------------
*  Integrator output
* --------------------------------------------------------------------------
* Slow ramps cross each threshold at 0.5 mV/ns both ways. Each flip step
* lands 20 mV past the 0.905 landing point towards the far threshold and
* then recovers to the landing point.
vvo       vo_src   0        pwl(
+ 0n    1.7200   20n   1.7200   140n  1.7800   160n  1.7800   280n  1.7200
+ 300n  1.7200   310n  1.7600   400n  1.7600   402n  0.7775   600n  0.7925
+ 800n  0.7965   1000n 0.7975   1020n 0.7800   1040n 0.7800   1160n 0.7200
+ 1180n 0.7200   1300n 0.7800   1320n 0.7800   1330n 0.7400   1420n 0.7400
+ 1422n 1.7225   1620n 1.7075   1820n 1.7035   2000n 1.7025 )
rvo       vo_src   vo       50

* --------------------------------------------------------------------------
*  Comparators and their loads
* --------------------------------------------------------------------------
xhi       vdda_hi  0  vo  in  vrp  vb  ibn  out_hi  comparator_hi
xlo       vdda_lo  0  vo  in  vrm  vb  ibp  out_lo  comparator_lo
cload_hi  out_hi   0  15f
cload_lo  out_lo   0  15f

* A 0.5 ns maximum step gives the delays within 0.05 ns of a 0.1 ns step
* in a fifth of the time points.
.tran 0.1n 2000n 0 0.5n
.save v(vdda_hi) v(vdda_lo) v(vo) v(in) v(vrp) v(vb) v(vrm) v(out_hi) v(out_lo) i(vdda_hi) i(vdda_lo)

.control
run
let ohi    = v(out_hi)/v(vdda_hi)
let olo    = v(out_lo)/v(vdda_lo)
let u      = v(vo) - v(in)
let dhi    = u - (v(vrp) - v(vb))
let dlo    = u - (v(vrm) - v(vb))
let ihi    = -i(vdda_hi)
let ilo    = -i(vdda_lo)

* Sentinels
let t_hi_up = -1
let t_hi_dn = -1
let t_hi_rise = -1
let t_hi_fall = -1
let t_hi_step = -1
let t_hi_release = -1
let t_lo_dn = -1
let t_lo_up = -1
let t_lo_rise = -1
let t_lo_fall = -1
let t_lo_step = -1
let t_lo_release = -1

* Upper comparator
meas tran t_hi_up      when dhi=0      rise=1 from=20n   to=140n
meas tran t_hi_rise    when ohi=0.5 rise=1 from=20n to=280n
meas tran t_hi_dn      when dhi=0      fall=1 from=160n  to=280n
meas tran t_hi_fall    when ohi=0.5 fall=1 from=160n to=400n
meas tran t_hi_step    when dhi=0      fall=1 from=399n  to=403n
meas tran t_hi_release when ohi=0.5 fall=1 from=400n to=1000n
meas tran hi_far_max   max ohi from=1422n to=2000n
meas tran u_hi_rise    find u at=t_hi_rise
meas tran u_hi_fall    find u at=t_hi_fall
meas tran i_hi_cross   avg ihi from=20n to=280n
meas tran i_hi_quiet   avg ihi from=600n to=1000n

* Lower comparator
meas tran t_lo_dn      when dlo=0      fall=1 from=1040n to=1160n
meas tran t_lo_rise    when olo=0.5 rise=1 from=1040n to=1300n
meas tran t_lo_up      when dlo=0      rise=1 from=1180n to=1300n
meas tran t_lo_fall    when olo=0.5 fall=1 from=1180n to=1420n
meas tran t_lo_step    when dlo=0      rise=1 from=1419n to=1423n
meas tran t_lo_release when olo=0.5 fall=1 from=1420n to=2000n
meas tran lo_far_max   max olo from=402n to=1000n
meas tran u_lo_rise    find u at=t_lo_rise
meas tran u_lo_fall    find u at=t_lo_fall
meas tran i_lo_cross   avg ilo from=1040n to=1300n
meas tran i_lo_quiet   avg ilo from=1600n to=2000n

* Every time above must have been found
let found = (t_hi_up gt 0) and (t_hi_dn gt 0) and (t_hi_rise gt 0) and (t_hi_fall gt 0)
let found = found and (t_hi_step gt 0) and (t_hi_release gt 0) and (t_lo_dn gt 0)
let found = found and (t_lo_up gt 0) and (t_lo_rise gt 0) and (t_lo_fall gt 0)
let found = found and (t_lo_step gt 0) and (t_lo_release gt 0)
if found = 0
  echo "comparator_meas_failed = 1"
  quit 1
end

let vrp_vb = v(vrp)[0] - v(vb)[0]
let vrm_vb = v(vrm)[0] - v(vb)[0]
let hi_delay   = (t_hi_rise - t_hi_up)*1e9
let hi_delay_b = (t_hi_fall - t_hi_dn)*1e9
let hi_release = (t_hi_release - t_hi_step)*1e9
let hi_trip    = ((u_hi_rise + u_hi_fall)/2 - 0.5)*1e3
let hi_trip_vs = ((u_hi_rise + u_hi_fall)/2 - vrp_vb)*1e3
let lo_delay   = (t_lo_rise - t_lo_dn)*1e9
let lo_delay_b = (t_lo_fall - t_lo_up)*1e9
let lo_release = (t_lo_release - t_lo_step)*1e9
let lo_trip    = ((u_lo_rise + u_lo_fall)/2 + 0.5)*1e3
let lo_trip_vs = ((u_lo_rise + u_lo_fall)/2 - vrm_vb)*1e3
let hi_supply  = i_hi_cross*1e6
let hi_quiet   = i_hi_quiet*1e6
let lo_supply  = i_lo_cross*1e6
let lo_quiet   = i_lo_quiet*1e6

echo "cmp_hi_delay_ns = $&hi_delay"
echo "cmp_hi_delay_back_ns = $&hi_delay_b"
echo "cmp_hi_release_ns = $&hi_release"
echo "cmp_hi_trip_mv = $&hi_trip"
echo "cmp_hi_trip_vs_ladder_mv = $&hi_trip_vs"
echo "cmp_hi_supply_ua = $&hi_supply"
echo "cmp_hi_quiet_ua = $&hi_quiet"
echo "cmp_hi_far_max_frac = $&hi_far_max"
echo "cmp_lo_delay_ns = $&lo_delay"
echo "cmp_lo_delay_back_ns = $&lo_delay_b"
echo "cmp_lo_release_ns = $&lo_release"
echo "cmp_lo_trip_mv = $&lo_trip"
echo "cmp_lo_trip_vs_ladder_mv = $&lo_trip_vs"
echo "cmp_lo_supply_ua = $&lo_supply"
echo "cmp_lo_quiet_ua = $&lo_quiet"
echo "cmp_lo_far_max_frac = $&lo_far_max"
.endc
.end
