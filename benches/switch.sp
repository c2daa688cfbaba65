switch -- hourglass switch on-resistance, leakage into IN and plate loads
* ==========================================================================
*  switch.sp -- on-resistance, leakage and plate load of the T-switches
* ==========================================================================

* The default gmin leaves picoamperes of artefact on IN and the default abstol
* hides them, so both are lowered for the leakage figure.
.option abstol=1e-16 chgtol=1e-20 gmin=1e-15
.param vb=1.25

* --------------------------------------------------------------------------
*  Device under test
* --------------------------------------------------------------------------
xsw vdda 0 in vo vbias cha chb cla clb sh0 sh0b sh1 sh1b sl0 sl0b sl1 sl1b
+   hourglass_switch

vdda vdda 0 {vdd}
vvb  vbias 0 {vb}
vin  in    0 {vb}
vvo  vo    0 {vb}

* --------------------------------------------------------------------------
*  Static gate drive through 1 kohm
* --------------------------------------------------------------------------
vsh0  dsh0  0 0
vsh0b dsh0b 0 {vdd}
vsh1  dsh1  0 0
vsh1b dsh1b 0 {vdd}
vsl0  dsl0  0 0
vsl0b dsl0b 0 {vdd}
vsl1  dsl1  0 0
vsl1b dsl1b 0 {vdd}
rsh0  dsh0  sh0  1k
rsh0b dsh0b sh0b 1k
rsh1  dsh1  sh1  1k
rsh1b dsh1b sh1b 1k
rsl0  dsl0  sl0  1k
rsl0b dsl0b sl0b 1k
rsl1  dsl1  sl1  1k
rsl1b dsl1b sl1b 1k

* --------------------------------------------------------------------------
*  Plate sources, low-quad test currents, known current into IN
* --------------------------------------------------------------------------
* The high-quad plates are held by sources, so that an open quad has a
* defined plate voltage when the low range is measured.
vcha cha 0 {vb}
vchb chb 0 {vb}
icla 0 cla 0
iclb 0 clb 0
iknown 0 in 0

.control
op
let vhigh = v(vdda)
set vh = $&vhigh
let level = v(in)
set vb_level = $&level

* --------------------------------------------------------------------------
*  On-resistance, every path, VO at both window edges and the centre
* --------------------------------------------------------------------------
alter icla dc = 10u
alter iclb dc = 10u
set ron_hi = 0
set ron_lo = 0
foreach phase 0 1
  if $phase = 0
    alter vsh0  dc = $vh
    alter vsh0b dc = 0
    alter vsh1  dc = 0
    alter vsh1b dc = $vh
  else
    alter vsh0  dc = 0
    alter vsh0b dc = $vh
    alter vsh1  dc = $vh
    alter vsh1b dc = 0
  end
  alter vsl0  dc = $vh
  alter vsl0b dc = 0
  alter vsl1  dc = 0
  alter vsl1b dc = $vh
  if $phase = 1
    alter vsl0  dc = 0
    alter vsl0b dc = $vh
    alter vsl1  dc = $vh
    alter vsl1b dc = 0
  end
  foreach vout 0.75 1.25 1.75
    alter vvo dc = $vout
    let to_in = $vb_level + 0.01
    let to_out = $vout + 0.01
    if $phase = 0
      alter vcha dc = $&to_in
      alter vchb dc = $&to_out
    else
      alter vcha dc = $&to_out
      alter vchb dc = $&to_in
    end
    op
    let path = vector(4)
    let path[0] = -0.01 / i(vcha)
    let path[1] = -0.01 / i(vchb)
    if $phase = 0
      let path[2] = (v(cla) - v(in)) / 10u
      let path[3] = (v(clb) - v(vo)) / 10u
    else
      let path[2] = (v(cla) - v(vo)) / 10u
      let path[3] = (v(clb) - v(in)) / 10u
    end
    let worst_hi = vecmax(path[0,1])
    let worst_lo = vecmax(path[2,3])
    if worst_hi > $ron_hi
      set ron_hi = $&worst_hi
    end
    if worst_lo > $ron_lo
      set ron_lo = $&worst_lo
    end
  end
end
echo "ron_hi_ohm = $ron_hi"
echo "ron_lo_ohm = $ron_lo"
alter icla dc = 0
alter iclb dc = 0

* --------------------------------------------------------------------------
*  Leakage into IN at 70 C, low range in either phase, high quad open
*  with both plates left at the output level
* --------------------------------------------------------------------------
option temp = 70
alter vsh0  dc = 0
alter vsh0b dc = $vh
alter vsh1  dc = 0
alter vsh1b dc = $vh
set leak = 0
foreach phase 0 1
  alter vsl0  dc = $vh
  alter vsl0b dc = 0
  alter vsl1  dc = 0
  alter vsl1b dc = $vh
  if $phase = 1
    alter vsl0  dc = 0
    alter vsl0b dc = $vh
    alter vsl1  dc = $vh
    alter vsl1b dc = 0
  end
  foreach millivolts 750 1250 1750
    let vout = $millivolts / 1000
    alter vvo  dc = $&vout
    alter vcha dc = $&vout
    alter vchb dc = $&vout
    op
    let ileak = i(vin) * 1e12
    echo "leak_phase{$phase}_vo{$millivolts}_pa = $&ileak"
    let magnitude = abs(ileak)
    if magnitude > $leak
      set leak = $&magnitude
    end
  end
end
echo "leak_in_pa = $leak"

* Known current into IN, last point repeated, proves the tolerances
let before_pa = i(vin) * 1e12
set before = $&before_pa
alter iknown dc = 2p
op
let injected = i(vin) * 1e12 - $before
echo "leak_check_pa = $&injected"
alter iknown dc = 0

* --------------------------------------------------------------------------
*  Current into VB with VO over the range, 70 C
* --------------------------------------------------------------------------
* A plate on VO must not forward-bias a well on VB, because the OTA would
* feed that current into the VB tap of the ladder. VO is taken 0.75 V past
* VR+ for an over-range ramp.
set vb_load = 0
foreach millivolts 750 1750 2500
  let vout = $millivolts / 1000
  alter vvo  dc = $&vout
  alter vcha dc = $&vout
  alter vchb dc = $&vout
  op
  let into_vb = abs(i(vvb)) * 1e9
  echo "vb_phase1_vo{$millivolts}_na = $&into_vb"
  if into_vb > $vb_load
    set vb_load = $&into_vb
  end
end
echo "vb_load_na = $vb_load"
alter vvo dc = 1.25

* --------------------------------------------------------------------------
*  Low-quad plate load at 1 MHz, quad open
* --------------------------------------------------------------------------
option temp = 27
alter vvo dc = 1.25
alter vsl0  dc = 0
alter vsl0b dc = $vh
alter vsl1  dc = 0
alter vsl1b dc = $vh
alter icla ac = 1
ac lin 1 1meg 1meg
let cla_ff = -1e15 / (2 * pi * 1e6 * imag(v(cla)))
echo "plate_cla_ff = $&cla_ff"
alter icla ac = 0
alter iclb ac = 1
ac lin 1 1meg 1meg
let clb_ff = -1e15 / (2 * pi * 1e6 * imag(v(clb)))
echo "plate_clb_ff = $&clb_ff"
.endc

.end
