core -- OTA open-loop gain in the drawn core
* ==========================================================================
*  core.sp -- open-loop gain of the OTA inside the extracted core
* ==========================================================================

* --------------------------------------------------------------------------
*  Core in phase 0 with both quads closed
* --------------------------------------------------------------------------
* An open quad leaves its plates floating, and the operating point then
* fails, so the low quad is closed as well.
xcore vdda 0 vb in vout ibota sh0 sh0b sh1 sh1b sl0 sl0b sl1 sl1b heron_core

vdda  vdda 0 {vdd}
vvb   vb   0 dc 1.25 ac 1
ibota ibota 0 2u

vsh0  sh0  0 {vdd}
vsh0b sh0b 0 0
vsh1  sh1  0 0
vsh1b sh1b 0 {vdd}
vsl0  sl0  0 {vdd}
vsl0b sl0b 0 0
vsl1  sl1  0 0
vsl1b sl1b 0 {vdd}

* --------------------------------------------------------------------------
*  DC feedback only
* --------------------------------------------------------------------------
* The 1 GOhm and 1 F hold VOUT at VB for the operating point and leave the
* loop open above a nanohertz.
rfb   vout in  1g
cin   in   0   1

.control
ac dec 10 0.1 100meg
meas ac dc_gain_db find vdb(vout) at=1
meas ac unity_hz when vdb(vout)=0 fall=1
let gbw = unity_hz / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&gbw"
.endc

.end
