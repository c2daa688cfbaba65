flip_control -- triggers, arbitration, blanking, gate drive and counts into the switch load
* ==========================================================================
*  flip_control.sp -- flip control driving the hourglass switch
* ==========================================================================

* The supply ramp passes every latch of this cell, the switch and the bank
* through a subthreshold region where the step control fails at the
* default tolerances, so this bench tightens both.
.option reltol=1e-4 chgtol=1e-15

.param slow=0 tsup=0.5u tramp=2u tbias=7.5u vb=1.25
.save v(vdda) v(cph) v(cpl) v(flip_up) v(flip_dn) v(xfc.phase) v(xfc.armed)
+     v(sh0) v(sh0b) v(sh1) v(sh1b) v(sl0) v(sl0b) v(sl1) v(sl1b) i(vdda)

* --------------------------------------------------------------------------
*  Flip control, switch and capacitor bank
* --------------------------------------------------------------------------
xfc vdda 0 cph cpl rng ibn flip_up flip_dn range sh0 sh0b sh1 sh1b sl0 sl0b sl1 sl1b
+   flip_control
xsw vdda 0 in vo vbias cha chb cla clb sh0 sh0b sh1 sh1b sl0 sl0b sl1 sl1b
+   hourglass_switch
xcb cha chb cla clb in vo 0 capacitor_bank

cup    flip_up 0 20f
cdown  flip_dn 0 20f
crange range   0 20f

* Gate-line wiring of the drawn core, from its extraction
csh0   sh0  0 54.6f
csh0b  sh0b 0 68.8f
csh1   sh1  0 55.0f
csh1b  sh1b 0 69.2f
csl0   sl0  0 77.3f
csl0b  sl0b 0 99.9f
csl1   sl1  0 96.2f
csl1b  sl1b 0 79.0f

* --------------------------------------------------------------------------
*  Supplies, bias and the analog nodes, all ramped together
* --------------------------------------------------------------------------
* The ramps are exponential with a time constant of a quarter of tramp. A
* corner in the supply ramp stops the step control, so none is used.
vdda  vdda  0 exp(0 {vdd} {tsup} {tramp/4} 1 1)
vvb   vbias 0 exp(0 {vb} {tsup} {tramp/4} 1 1)
vsen  sense 0 exp(0 {vb} {tsup} {tramp/4} 1 1)
rin   sense in 1k
csen  in    0 10p
vvo   vdrv  0 exp(0 {vb+0.5} {tsup} {tramp/4} 1 1)
rvo   vdrv  vo 100
iibn  0 ibn pwl(0 0 {tbias} 0 {tbias+10n} 1u)

* --------------------------------------------------------------------------
*  Comparator outputs and range through 1 kohm
* --------------------------------------------------------------------------
* Fast cases use 1 ns edges. The race cases raise CPH and CPL for 100 ns
* each, CPH first by 0, 50 and 200 ps and then CPL first by 50 and 200 ps.
* The slow case swaps them for a 0.5 V/us ramp with a 20 MHz ripple of
* 0.1 V peak to peak, from 30% to 70% of the supply, across the switching
* point of the trigger latch.
.param fast={vdd*(1-slow)}
vcph  cph_a 0 pwl(0 0 5u 0 5.001u {fast} 5.1u {fast} 5.101u 0
+                 10u 0 10.001u {fast} 10.1u {fast} 10.101u 0
+                 14u 0 14.001u {fast} 16u {fast} 16.001u 0
+                 18u 0 18.001u {fast} 18.1u {fast} 18.101u 0
+                 19.5u 0 19.501u {fast} 19.6u {fast} 19.601u 0
+                 21u 0 21.001u {fast} 21.1u {fast} 21.101u 0
+                 22.50005u 0 22.50105u {fast} 22.6u {fast} 22.601u 0
+                 24.0002u 0 24.0012u {fast} 24.1u {fast} 24.101u 0)
vslow cph_b cph_a pwl(0 0 1u 0 1.001u {0.3*vdd*slow} {1u+0.8*vdd*1u} {0.7*vdd*slow}
+                    {1.001u+0.8*vdd*1u} 0)
vrip  cph_c cph_b sin(0 {0.05*slow} 20meg 1u)
rcph  cph_c cph 1k
vcpl  cpl_a 0 pwl(0 0 6u 0 6.001u {fast} 8.5u {fast} 8.501u 0
+                 12u 0 12.001u {fast} 12.1u {fast} 12.101u 0
+                 14u 0 14.001u {fast} 15.2u {fast} 15.201u 0
+                 18u 0 18.001u {fast} 18.1u {fast} 18.101u 0
+                 19.50005u 0 19.50105u {fast} 19.6u {fast} 19.601u 0
+                 21.0002u 0 21.0012u {fast} 21.1u {fast} 21.101u 0
+                 22.5u 0 22.501u {fast} 22.6u {fast} 22.601u 0
+                 24u 0 24.001u {fast} 24.1u {fast} 24.101u 0)
rcpl  cpl_a cpl 1k
vrng  rng_a 0 pwl(0 0 {tsup} 0 {tsup+tramp} {vdd} 11.8u {vdd} 11.801u 0
+                 13.5u 0 13.501u {vdd})
rrng  rng_a rng 1k

.control
set wr_singlescale

* --------------------------------------------------------------------------
*  Fast cases, supply ramp with the bias 5 us late
* --------------------------------------------------------------------------
tran 0.1n 25.5u 0 20n uic
let half = vecmax(v(vdda)) / 2
set vh = $&half

let n = length(time)
let tm = time[1,n-1]
let up_edges = abs((v(flip_up)[1,n-1] gt $vh) - (v(flip_up)[0,n-2] gt $vh))
let down_edges = abs((v(flip_dn)[1,n-1] gt $vh) - (v(flip_dn)[0,n-2] gt $vh))
let flip_edges = abs((v(xfc.phase)[1,n-1] gt $vh) - (v(xfc.phase)[0,n-2] gt $vh))

compose case_start values 3u 9.5u 11.9u 13.9u 17.5u 19u 20.5u 22u 23.5u
compose case_stop  values 9.5u 11.5u 13.4u 17u 19u 20.5u 22u 23.5u 25.5u
let flips = vector(9)
let ups = vector(9)
let downs = vector(9)
let idx = 0
foreach case powerup single_up single_down both_high race_even race_up_50 race_up_200 race_down_50 race_down_200
  let inside = (tm ge case_start[idx]) * (tm lt case_stop[idx])
  let flips[idx] = floor(0.5 + mean(flip_edges * inside) * length(tm))
  let ups[idx] = floor(0.5 + mean(up_edges * inside) * length(tm))
  let downs[idx] = floor(0.5 + mean(down_edges * inside) * length(tm))
  let f = flips[idx]
  let u = ups[idx]
  let d = downs[idx]
  echo "{$case}_flips = $&f"
  echo "{$case}_up = $&u"
  echo "{$case}_down = $&d"
  let idx = idx + 1
end

* Power-up holds the CPH pulse and takes CPL once the bias has come
let fast_errors = abs(flips[0] - 1) + ups[0] + abs(downs[0] - 1)
let fast_errors = fast_errors + abs(flips[1] - 1) + abs(ups[1] - 1) + downs[1]
let fast_errors = fast_errors + abs(flips[2] - 1) + ups[2] + abs(downs[2] - 1)
echo "fast_case_errors = $&fast_errors"

* Bias late, the first flip must wait for the blanking that the bias times
meas tran t_first_flip when v(xfc.phase)=$vh cross=1 from=3u
let powerup_wait = (t_first_flip - 7.5u) * 1e9
echo "powerup_wait_ns = $&powerup_wait"

* Lock-up with both comparators high, then CPH alone
let lockup = (flips[3] lt 3) + (ups[3] ne flips[3]) + (downs[3] gt 0) gt 0
echo "lockup = $&lockup"

* Races, one flip and one count in each
let idx = 4
foreach case even up_50 up_200 down_50 down_200
  let counted = ups[idx] + downs[idx]
  let direction = ups[idx] - downs[idx]
  echo "race_{$case}_counted = $&counted"
  echo "race_{$case}_direction = $&direction"
  let idx = idx + 1
end

* Blanking after the single up trigger, from CPH to the timer rearming
meas tran blank_start when v(cph)=$vh rise=1 from=9.9u
meas tran blank_stop  when v(xfc.armed)=$vh rise=1 from=9.9u
let blanking = (blank_stop - blank_start) * 1e9
echo "blanking_ns = $&blanking"

* Gate drive, the summed on-state of all phases falls at the first switch edge
let on_h0 = (v(sh0) + ($vh * 2 - v(sh0b)) - abs(v(sh0) - ($vh * 2 - v(sh0b)))) / 2
let on_h1 = (v(sh1) + ($vh * 2 - v(sh1b)) - abs(v(sh1) - ($vh * 2 - v(sh1b)))) / 2
let on_l0 = (v(sl0) + ($vh * 2 - v(sl0b)) - abs(v(sl0) - ($vh * 2 - v(sl0b)))) / 2
let on_l1 = (v(sl1) + ($vh * 2 - v(sl1b)) - abs(v(sl1) - ($vh * 2 - v(sl1b)))) / 2
let on_any = on_h0 + on_h1 + on_l0 + on_l1

meas tran in_hi   when v(cph)=$vh rise=1 from=9.9u
meas tran off_hi  when on_any=$vh fall=1 from=9.9u
meas tran on_hi   when on_any=$vh rise=1 from=9.9u
meas tran in_lo   when v(cpl)=$vh rise=1 from=11.9u
meas tran off_lo  when on_any=$vh fall=1 from=11.9u
meas tran on_lo   when on_any=$vh rise=1 from=11.9u
meas tran in_both when v(cph)=$vh rise=1 from=13.9u
meas tran off_both when on_any=$vh fall=1 from=13.9u
meas tran on_both when on_any=$vh rise=1 from=13.9u
let delay = vector(3)
let delay[0] = off_hi - in_hi
let delay[1] = off_lo - in_lo
let delay[2] = off_both - in_both
let gap = vector(3)
let gap[0] = on_hi - off_hi
let gap[1] = on_lo - off_lo
let gap[2] = on_both - off_both
let delay_worst = vecmax(delay) * 1e9
let gap_least = vecmin(gap) * 1e9
let gap_most = vecmax(gap) * 1e9
let delay_hi = delay[0] * 1e9
let delay_lo = delay[1] * 1e9
echo "delay_hi_ns = $&delay_hi"
echo "delay_lo_ns = $&delay_lo"
echo "delay_ns = $&delay_worst"
echo "gap_ns = $&gap_least"
echo "gap_max_ns = $&gap_most"

* Time points of the single up flip, from 1 ns before CPH to 100 ns after
* the rearm, and of the first 100 ns of it
let flip_window = (time ge in_hi - 1n) * (time le blank_stop + 100n)
let flip_points = floor(0.5 + mean(flip_window) * length(time))
let trigger_window = (time ge in_hi - 1n) * (time le in_hi + 100n)
let trigger_points = floor(0.5 + mean(trigger_window) * length(time))
let run_points = length(time)
echo "flip_points = $&flip_points"
echo "trigger_points = $&trigger_points"
echo "run_points = $&run_points"

* Supply current while armed and idle, and averaged over a whole flip
meas tran idle_current avg i(vdda) from=11.0u to=11.7u
meas tran flip_current avg i(vdda) from=9.9u to=10.9u
let idle_ua = -idle_current * 1e6
let flip_ua = -flip_current * 1e6
echo "idle_ua = $&idle_ua"
echo "flip_ua = $&flip_ua"

* --------------------------------------------------------------------------
*  Slow CPH edge with ripple, bias present from the start
* --------------------------------------------------------------------------
alterparam slow = 1
alterparam tsup = 0.1u
alterparam tramp = 0.5u
alterparam tbias = 0.05u
reset
* The latch snaps on a slow input and converges only with short steps and
* a tighter charge tolerance.
option chgtol=1e-16
tran 0.1n 4u 0 1n uic

let n = length(time)
let tm = time[1,n-1]
let up_edges = abs((v(flip_up)[1,n-1] gt $vh) - (v(flip_up)[0,n-2] gt $vh))
let down_edges = abs((v(flip_dn)[1,n-1] gt $vh) - (v(flip_dn)[0,n-2] gt $vh))
let flip_edges = abs((v(xfc.phase)[1,n-1] gt $vh) - (v(xfc.phase)[0,n-2] gt $vh))
meas tran t_slow_flip when v(xfc.phase)=$vh cross=1 from=1u
let first = (tm ge 1u) * (tm lt t_slow_flip + 400n)
let whole = tm ge 1u
let first_flips = floor(0.5 + mean(flip_edges * first) * length(tm))
let first_ups = floor(0.5 + mean(up_edges * first) * length(tm))
let whole_flips = floor(0.5 + mean(flip_edges * whole) * length(tm))
let whole_ups = floor(0.5 + mean(up_edges * whole) * length(tm))
let whole_downs = floor(0.5 + mean(down_edges * whole) * length(tm))
let errors = abs(first_flips - 1) + abs(first_ups - 1) + abs(whole_flips - whole_ups) + whole_downs
meas tran slow_trip find v(cph) at=t_slow_flip
echo "slow_edge_flips = $&first_flips"
echo "slow_edge_up = $&first_ups"
echo "slow_edge_down = $&whole_downs"
echo "slow_edge_errors = $&errors"
.endc

.end
