* offset -- integrator OTA input offset in unity gain
* ==========================================================================
*  offset.sp -- OTA input offset in unity gain
* ==========================================================================

* ==========================================================================
*  Bench supplies and bias
* ==========================================================================

vdda   vdda   0      {vdd}
vmid   mid    0      1.25
rmid   mid    inp    47k
ibias  vdda   ibias  2u
rbias  vdda   ibias  1g

xbias  vdda 0 ibias ibp ib_ch ib_cl ib_fc bias
xdch   ib_ch ib_ch 0    0    sg13_hv_nmos w=4u l=2u ng=1 m=1
xdcl   ib_cl ib_cl vdda vdda sg13_hv_pmos w=8u l=2u ng=1 m=1
xdfc   ib_fc ib_fc 0    0    sg13_hv_nmos w=2u l=2u ng=1 m=1

* ==========================================================================
*  OTA as a follower
* ==========================================================================

xota   vdda 0 inp out out ibp ota
cmon   out  0 1p

.control
save inp out
op
let vos = 1000*(v(out) - v(inp))
echo "vos_mv = $&vos"
.endc

.end
