* stability -- integrator loop gain, selected range and switch break
* ==========================================================================
*  stability.sp -- integrator loop phase margin with the sensor
* ==========================================================================

* ==========================================================================
*  Bench supplies and references
* ==========================================================================

vdda     vdda     0        {vdd}
vref     refsrc   0        2.0
rref     refsrc   vref     100
vbench   bench    0        1.25

xlad     vref 0 vrp vb vrm ladder

* ==========================================================================
*  Bias, one block for each OTA
* ==========================================================================

ibias    vdda     ibias    2u
rbias    vdda     ibias    1g
xbias    vdda 0 ibias ibp ib_ch ib_cl ib_fc bias
ibias_b  vdda     ibias_b  2u
rbias_b  vdda     ibias_b  1g
xbias_b  vdda 0 ibias_b ibp_b ib_ch_b ib_cl_b ib_fc_b bias

xdch     ib_ch    ib_ch    0    0    sg13_hv_nmos w=4u l=2u ng=1 m=1
xdcl     ib_cl    ib_cl    vdda vdda sg13_hv_pmos w=8u l=2u ng=1 m=1
xdfc     ib_fc    ib_fc    0    0    sg13_hv_nmos w=2u l=2u ng=1 m=1
xdch_b   ib_ch_b  ib_ch_b  0    0    sg13_hv_nmos w=4u l=2u ng=1 m=1
xdcl_b   ib_cl_b  ib_cl_b  vdda vdda sg13_hv_pmos w=8u l=2u ng=1 m=1
xdfc_b   ib_fc_b  ib_fc_b  0    0    sg13_hv_nmos w=2u l=2u ng=1 m=1

* ==========================================================================
*  Integrators, selected range and switch break
* ==========================================================================

xota_r   vdda 0 vb inn_r vo_r ibp ota
csen_r   in_r     bench    10p
rsen_r   in_r     bench    1g
cmon_r   vo_r     0        1p
ccmp_r   vo_r     0        0.1p

xota_b   vdda 0 vb inn_b vo_b ibp_b ota
csen_b   in_b     bench    10p
rsen_b   in_b     bench    1g
cmon_b   vo_b     0        1p
ccmp_b   vo_b     0        0.1p

* ==========================================================================
*  Feedback networks, phase 0 of the selected range and the switch break
* ==========================================================================

xbank_r  cha_r chb_r cla_r clb_r in_r vo_r 0 capacitor_bank
xsw_r    vdda 0 in_r vo_r vb cha_r chb_r cla_r clb_r
+        gh0 gh0b gh1 gh1b gl0 gl0b gl1 gl1b hourglass_switch
xbank_b  cha_b chb_b cla_b clb_b in_b vo_b 0 capacitor_bank
xsw_b    vdda 0 in_b vo_b vb cha_b chb_b cla_b clb_b
+        off offb off offb off offb off offb hourglass_switch

vgh0     gh0      0        {vdd*rng}
vgh0b    gh0b     0        {vdd*(1-rng)}
vgh1     gh1      0        0
vgh1b    gh1b     0        {vdd}
vgl0     gl0      0        {vdd*(1-rng)}
vgl0b    gl0b     0        {vdd*rng}
vgl1     gl1      0        0
vgl1b    gl1b     0        {vdd}
voff     off      0        0
voffb    offb     0        {vdd}

* ==========================================================================
*  Loop break
* ==========================================================================
* The integrator has no DC feedback, so a huge inductor closes it at DC only.
* The loop is broken at the OTA gate, a high-impedance node, by an inductor
* that is open at AC and a test source behind a capacitor that is a short.

ldc_r    vo_r     in_r     1e12
lbrk_r   in_r     inn_r    1e12
cinj_r   inj_r    inn_r    1
vinj_r   inj_r    0        dc 0 ac 1

ldc_b    vo_b     in_b     1e12
lbrk_b   in_b     inn_b    1e12
cinj_b   inj_b    inn_b    1
vinj_b   inj_b    0        dc 0 ac 1

* ==========================================================================
*  Loop gain and margins
* ==========================================================================

* The plates of an open quad float by design and have no DC path in the
* device models, so every node gets 1 TOhm to ground for the operating point.
.options rshunt=1e12

.control
save vo_r in_r inn_r vo_b in_b inn_b
op
ac dec 40 1 1g

let loop_r = -v(in_r)/v(inn_r)
let loop_b = -v(in_b)/v(inn_b)
let db_r   = db(loop_r)
let db_b   = db(loop_b)
let ph_r   = 180/pi*cph(loop_r)
let ph_b   = 180/pi*cph(loop_b)
let gain_r = mag(v(vo_r)/v(inn_r))

let fc_r = -1
let fc_b = -1
meas ac fc_r   when db_r=0 fall=1
meas ac fc_b   when db_b=0 fall=1
meas ac phc_r  find ph_r at=fc_r
meas ac phc_b  find ph_b at=fc_b
meas ac a100k  find gain_r at=100k
meas ac a1     find gain_r at=1

if fc_r > 0 & fc_b > 0
  let pm_range = 180 + phc_r
  let pm_break = 180 + phc_b
  let pm = pm_range
  if pm_break < pm_range
    let pm = pm_break
  end
  let gbw  = a100k*0.1
  let gain = 20*log10(a1)
  let fc_range = fc_r/1e6
  echo "pm_deg = $&pm"
  echo "pm_range_deg = $&pm_range"
  echo "pm_break_deg = $&pm_break"
  echo "fc_range_mhz = $&fc_range"
  echo "gbw_mhz = $&gbw"
  echo "gain_db = $&gain"
else
  echo "stability: no loop-gain crossover found"
end
.endc

.end
