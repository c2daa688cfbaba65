* ota_ac -- integrator OTA flip recovery, slew and input noise
* ==========================================================================
*  ota_ac.sp -- OTA flip recovery, slew and input noise
* ==========================================================================

* ==========================================================================
*  Bench supplies, references and bias
* ==========================================================================

vdda   vdda   0      {vdd}
vref   refsrc 0      2.0
rref   refsrc vref   100

* Each OTA gets its own ladder, so that no kick of one reaches another.
xlad_d vref 0 vrp_d vb_d vrm_d ladder
xlad_u vref 0 vrp_u vb_u vrm_u ladder
xlad_n vref 0 vrp_n vb_n vrm_n ladder

ibias1 vdda   ibias1 2u
rbias1 vdda   ibias1 1g
xbias1 vdda 0 ibias1 ibp_d ib_ch1 ibp_u ib_fc1 bias
xdch1  ib_ch1 ib_ch1 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xdfc1  ib_fc1 ib_fc1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

ibias2 vdda   ibias2 2u
rbias2 vdda   ibias2 1g
xbias2 vdda 0 ibias2 ibp_s ib_ch2 ibp_n ib_fc2 bias
xdch2  ib_ch2 ib_ch2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xdfc2  ib_fc2 ib_fc2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* ==========================================================================
*  High-range flips, emulated by charge steps
* ==========================================================================
* A flip of the 10 pF capacitor at |VO - V(IN)| = 0.5 V moves 10 pC onto IN
* and takes 10 pC from VO. Both charges come from bench steps, 1 V through
* the sensor capacitance and 10 V through the 1 pF monitor load. A source in
* series with the DC inductor starts VO - V(IN) at the threshold.

vstep_d  stepd  0       pwl(0 1.25 200n 1.25 201n 2.25)
rstep_d  stepd  bench_d 50
vkick_d  kickd  0       pwl(0 0 200n 0 201n -10)
xota_d   vdda 0 vb_d in_d vo_d ibp_d ota
csen_d   in_d   bench_d 10p
rsen_d   in_d   bench_d 1g
xcfix_d  in_d   vo_d    cap_cmim w=18.26u l=18.26u m=1
xcflip_d in_d   vo_d    cap_cmim w=18.26u l=18.26u m=20
cmon_d   vo_d   kickd   1p
ccmp_d   vo_d   0       0.1p
ldc_d    vo_d   dc_d    1e6
vofs_d   dc_d   in_d    0.5

vstep_u  stepu  0       pwl(0 1.25 200n 1.25 201n 0.25)
rstep_u  stepu  bench_u 50
vkick_u  kicku  0       pwl(0 0 200n 0 201n 10)
xota_u   vdda 0 vb_u in_u vo_u ibp_u ota
csen_u   in_u   bench_u 10p
rsen_u   in_u   bench_u 1g
xcfix_u  in_u   vo_u    cap_cmim w=18.26u l=18.26u m=1
xcflip_u in_u   vo_u    cap_cmim w=18.26u l=18.26u m=20
cmon_u   vo_u   kicku   1p
ccmp_u   vo_u   0       0.1p
ldc_u    vo_u   dc_u    1e6
vofs_u   dc_u   in_u    -0.5

* ==========================================================================
*  Follower slew into the high-range load
* ==========================================================================

vstep_s  steps  0       pwl(0 0.75 200n 0.75 201n 1.75 1.2u 1.75 1.201u 0.75)
rstep_s  steps  inp_s   50
xota_s   vdda 0 inp_s vo_s vo_s ibp_s ota
cload_s  vo_s   0       6.6p

* ==========================================================================
*  Follower on a ladder for input noise
* ==========================================================================

xota_n   vdda 0 vb_n vo_n vo_n ibp_n ota
cmon_n   vo_n   0       1p
vnz      nzsrc  0       dc 0 ac 1
rnz      nzsrc  vb_n    1t

.control
noise v(vo_n) vnz dec 20 1 1meg
setplot noise1
let en_1hz   = 1e6*onoise_spectrum[0]
let en_white = 1e9*onoise_spectrum[100]
echo "en_1hz_uv = $&en_1hz"
echo "en_white_nv = $&en_white"

save vo_d in_d vo_u in_u vo_s
tran 0.5n 2.2u

let diff_d = v(vo_d) - v(in_d)
let diff_u = v(vo_u) - v(in_u)
meas tran land_d find diff_d at=1.19u
meas tran land_u find diff_u at=1.19u
meas tran low_d  min  diff_d from=200n to=1.2u
meas tran high_u max  diff_u from=200n to=1.2u
let err_d = abs(diff_d - land_d)
let err_u = abs(diff_u - land_u)
let rec_d = -1
let rec_u = -1
meas tran rec_d when err_d=2m cross=last from=200n to=1.2u
meas tran rec_u when err_u=2m cross=last from=200n to=1.2u

let rise_1 = -1
let rise_2 = -1
let fall_1 = -1
let fall_2 = -1
meas tran rise_1 when v(vo_s)=0.95 rise=1
meas tran rise_2 when v(vo_s)=1.55 rise=1
meas tran fall_1 when v(vo_s)=1.55 fall=1
meas tran fall_2 when v(vo_s)=0.95 fall=1

if rec_d > 0 & rec_u > 0 & rise_2 > 0 & fall_2 > 0
  let slew_up   = 0.6e-6/(rise_2 - rise_1)
  let slew_down = 0.6e-6/(fall_2 - fall_1)
  let slew = slew_up
  if slew_down < slew
    let slew = slew_down
  end
  let recovery = 1e9*(rec_d - 200n)
  if rec_u > rec_d
    let recovery = 1e9*(rec_u - 200n)
  end
  let overshoot = 1000*(land_d - low_d)
  if 1000*(high_u - land_u) > overshoot
    let overshoot = 1000*(high_u - land_u)
  end
  echo "slew_v_us = $&slew"
  echo "recovery_ns = $&recovery"
  echo "overshoot_mv = $&overshoot"
else
  echo "ota_ac: a recovery or slew crossing was not found"
end
.endc

.end
