* noise -- input-referred current noise of the integrating phase
* ==========================================================================
*  noise.sp -- input-referred noise of the integrator with sensor
* ==========================================================================

* ==========================================================================
*  Bench supplies and references
* ==========================================================================

vdda   vdda   0      {vdd}
vref   refsrc 0      2.0
rref   refsrc vref   100
vbench bench  0      1.25
ibias  vdda   ibias  2u
rbias  vdda   ibias  1g

xlad   vref 0 vrp vb vrm ladder
xbias  vdda 0 ibias ibp ib_ch ib_cl ib_fc bias
xdch   ib_ch  ib_ch  0    0    sg13_hv_nmos w=4u l=2u ng=1 m=1
xdcl   ib_cl  ib_cl  vdda vdda sg13_hv_pmos w=8u l=2u ng=1 m=1
xdfc   ib_fc  ib_fc  0    0    sg13_hv_nmos w=2u l=2u ng=1 m=1

* ==========================================================================
*  Integrator and sensor
* ==========================================================================

xota   vdda 0 vb in vo ibp ota
csen   in     bench  10p
rsen   in     bench  1g
iin    0      in     dc 0 ac 1
cmon   vo     0      1p
ccmp   vo     0      0.1p

* ==========================================================================
*  Feedback network, phase 0 of the selected range
* ==========================================================================

xbank  cha chb cla clb in vo 0 capacitor_bank
xsw    vdda 0 in vo vb cha chb cla clb
+      gh0 gh0b gh1 gh1b gl0 gl0b gl1 gl1b hourglass_switch
vgh0   gh0    0      {vdd*rng}
vgh0b  gh0b   0      {vdd*(1-rng)}
vgh1   gh1    0      0
vgh1b  gh1b   0      {vdd}
vgl0   gl0    0      {vdd*(1-rng)}
vgl0b  gl0b   0      {vdd*rng}
vgl1   gl1    0      0
vgl1b  gl1b   0      {vdd}

* The integrator has no DC feedback, so a huge inductor closes it at DC only.
ldc    vo     in     1e12

* ==========================================================================
*  Noise from 1 Hz to 1 kHz
* ==========================================================================
* The 1 GOhm of the sensor alone gives 0.13 pA rms over this band.

* The plates of an open quad float by design and have no DC path in the
* device models, so every node gets 1 TOhm to ground for the operating point.
.options rshunt=1e12

.control
op
noise v(vo) iin dec 50 1 1k
setplot noise1
wrdata noise_density inoise_spectrum
setplot noise2
let in_rms = 1e12*inoise_total
echo "in_rms_pa = $&in_rms"
.endc

.end
