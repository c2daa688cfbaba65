flip_path -- comparators and flip control timed from the ladder crossing to the switch break
* ==========================================================================
*  flip_path.sp -- residual loop lag of a flip, both thresholds
* ==========================================================================

* The converter decks' tolerances. At reltol 1e-3 or chgtol 1e-14 the
* edges of a flip start inside one long step and Newton fails at every
* step size after it.
.options method=gear reltol=1e-4 chgtol=1e-15 klu
.options rshunt=1e12

* --------------------------------------------------------------------------
*  Bias, ladder, comparators, flip control, switch and bank
* --------------------------------------------------------------------------
vref     vref_src 0        2.0
rref     vref_src vref     50
ibias    vdda     ibias    2u
xladder  vref 0 vrp vb vrm                                   ladder
xbias    vdda 0 ibias ib_ota ib_ch ib_cl ib_fc              bias
xcmphi   vdda 0 vo in vrp vb ib_ch cph                       comparator_hi
xcmplo   vdda 0 vo in vrm vb ib_cl cpl                       comparator_lo
xflip    vdda 0 cph cpl rng ib_fc up down range
+        sh0 sh0b sh1 sh1b sl0 sl0b sl1 sl1b                 flip_control
xswitch  vdda 0 in vo vb cha chb cla clb
+        sh0 sh0b sh1 sh1b sl0 sl0b sl1 sl1b                 hourglass_switch
rota     ib_ota   vdda     100k
cup      up       0        20f
cdown    down     0        20f
crange   range    0        20f

* The plates carry no bank, because a forced output would dump its packet
* into the sources and chatter the comparators. The gate lines carry the
* wiring of the drawn core as Magic extracts it.
csh0     sh0      0        54.6f
csh0b    sh0b     0        68.8f
csh1     sh1      0        55.0f
csh1b    sh1b     0        69.2f
csl0     sl0      0        77.3f
csl0b    sl0b     0        99.9f
csl1     sl1      0        96.2f
csl1b    sl1b     0        79.0f

vdda     vdda     0        {vdd}
vrng     rng_src  0        {vdd}
rrng     rng_src  rng      1k
vin      in_src   0        1.25
rin      in_src   in       20

* --------------------------------------------------------------------------
*  Integrator output
* --------------------------------------------------------------------------
* Eight flips, upper then lower, at 0.05, 0.1, 0.2 and 0.5 mV/ns. Each ramp
* starts 40 mV inside the threshold, runs 100 ns past it and then steps back
* to the centre, where the output rests until the blanking has ended. The
* output reaches the start of each ramp at 2 V/us and waits there 300 ns,
* so the comparators have settled before the ramp as they have in the
* converter.
.param d=40m after=100n rest=1.2u reach=250n wait=300n
.param s1=0.05e6 s2=0.1e6 s3=0.2e6 s4=0.5e6
.param r1={(d+s1*after)/s1} r2={(d+s2*after)/s2} r3={(d+s3*after)/s3} r4={(d+s4*after)/s4}
.param t1={reach+wait+100n}
.param t2={t1+r1+20n+rest+reach+wait} t3={t2+r2+20n+rest+reach+wait}
.param t4={t3+r3+20n+rest+reach+wait} t5={t4+r4+20n+rest+reach+wait}
.param t6={t5+r1+20n+rest+reach+wait} t7={t6+r2+20n+rest+reach+wait}
.param t8={t7+r3+20n+rest+reach+wait} tend={t8+r4+20n+rest}
.param top={1.75-d} bottom={0.75+d}
vvo      vo_src   0        pwl(0 1.25
+ {t1-reach-wait} 1.25 {t1-wait} {top} {t1} {top} {t1+r1} {1.75+s1*after} {t1+r1+20n} 1.25
+ {t2-reach-wait} 1.25 {t2-wait} {top} {t2} {top} {t2+r2} {1.75+s2*after} {t2+r2+20n} 1.25
+ {t3-reach-wait} 1.25 {t3-wait} {top} {t3} {top} {t3+r3} {1.75+s3*after} {t3+r3+20n} 1.25
+ {t4-reach-wait} 1.25 {t4-wait} {top} {t4} {top} {t4+r4} {1.75+s4*after} {t4+r4+20n} 1.25
+ {t5-reach-wait} 1.25 {t5-wait} {bottom} {t5} {bottom} {t5+r1} {0.75-s1*after} {t5+r1+20n} 1.25
+ {t6-reach-wait} 1.25 {t6-wait} {bottom} {t6} {bottom} {t6+r2} {0.75-s2*after} {t6+r2+20n} 1.25
+ {t7-reach-wait} 1.25 {t7-wait} {bottom} {t7} {bottom} {t7+r3} {0.75-s3*after} {t7+r3+20n} 1.25
+ {t8-reach-wait} 1.25 {t8-wait} {bottom} {t8} {bottom} {t8+r4} {0.75-s4*after} {t8+r4+20n} 1.25
+ {tend} 1.25)
rvo      vo_src   vo       20

.ic v(xflip.phase)=0 v(cph)=0 v(cpl)=0 v(vo)=1.25 v(cha)=1.25 v(chb)=1.25 v(cla)=1.25 v(clb)=1.25
.save v(vdda) v(vo) v(in) v(vrp) v(vb) v(vrm) v(cph) v(cpl) v(sh0) v(sh0b) v(sh1) v(sh1b)

.control
compose start values 0.65u 3.32u 5.59u 7.66u 9.61u 12.28u 14.55u 16.62u
compose span values 1.3u 0.9u 0.7u 0.58u 1.3u 0.9u 0.7u 0.58u
compose slope values 0.05 0.1 0.2 0.5 0.05 0.1 0.2 0.5
tran 0.1n 18.1u 0 5n

let supply = vecmax(v(vdda))
let vh = supply / 2
let u = v(vo) - v(in)
let above = u - (v(vrp) - v(vb))
let below = (v(vrm) - v(vb)) - u
let on_h0 = (v(sh0) + (supply - v(sh0b)) - abs(v(sh0) - (supply - v(sh0b)))) / 2
let on_h1 = (v(sh1) + (supply - v(sh1b)) - abs(v(sh1) - (supply - v(sh1b)))) / 2
let on_any = on_h0 + on_h1

* Crossing, trip and break of each flip
let overshoot = vector(8)
let trip_lag = vector(8)
let k = 0
while k lt 8
  let from = start[k]
  let to = start[k] + span[k]
  let t_cross = -1
  let t_trip = -1
  let t_break = -1
  if k lt 4
    meas tran t_cross when above=0 rise=1 from=$&from to=$&to
    meas tran t_trip when v(cph)=$&vh rise=1 from=$&from to=$&to
  else
    meas tran t_cross when below=0 rise=1 from=$&from to=$&to
    meas tran t_trip when v(cpl)=$&vh rise=1 from=$&from to=$&to
  end
  meas tran t_break when on_any=$&vh fall=1 from=$&from to=$&to
  if (t_cross lt 0) or (t_trip lt 0) or (t_break lt 0)
    echo "flip_path_meas_failed = 1"
    quit 1
  end
  let overshoot[k] = slope[k] * (t_break - t_cross) * 1e9
  let trip_lag[k] = (t_trip - t_cross) * 1e9
  let k = k + 1
end

* Overshoot = a + lag x slope, least squares over the four slopes
let sx = slope[0,3]
let mx = mean(sx)
let upper = overshoot[0,3]
let lower = overshoot[4,7]
let lag_hi = mean((sx - mx) * (upper - mean(upper))) / mean((sx - mx) * (sx - mx))
let lag_lo = mean((sx - mx) * (lower - mean(lower))) / mean((sx - mx) * (sx - mx))
let a_hi = mean(upper) - lag_hi * mx
let a_lo = mean(lower) - lag_lo * mx
let trip_hi = trip_lag[3]
let trip_lo = trip_lag[7]
let points = length(time)
echo "lag_hi_ns = $&lag_hi"
echo "lag_lo_ns = $&lag_lo"
echo "overshoot_hi_mv = $&a_hi"
echo "overshoot_lo_mv = $&a_lo"
echo "trip_hi_ns = $&trip_hi"
echo "trip_lo_ns = $&trip_lo"
echo "time_points = $&points"
.endc
.end
