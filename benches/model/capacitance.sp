* heron-current model blocks: feedback capacitance and OTA offset of the core
* ==========================================================================
*  capacitance.sp -- ramp slope and flip landing of each range
* ==========================================================================

.param rng=1 iramp=2u tramp=2.5u second=4.75u
.param tflip={tramp+3.5u} tback={tflip+1.5u} tflip_back={tback+second+1u}

* ==========================================================================
*  Supplies, references and bias
* ==========================================================================

vdda     vdda      0        {vdd}
vref     vref_src  0        2.0
rref     vref_src  vref     50
ibias    vdda      ibias    2u
ribias   vdda      ibias    100meg

xladder  vref 0 vrp vb vrm                                   ladder
xbias    vdda 0 ibias ib_ota ib_ch ib_cl ib_fc               bias

* ==========================================================================
*  Core with the sensor and the comparators as loads
* ==========================================================================

xcore    vdda 0 vb in vout ib_ota sh0 sh0b sh1 sh1b sl0 sl0b sl1 sl1b  heron_core
xcmphi   vdda 0 vout in vrp vb ib_ch cph                     comparator_hi
xcmplo   vdda 0 vout in vrm vb ib_cl cpl                     comparator_lo
xwcph    cph       0        cparasitic C=8f
xwcpl    cpl       0        cparasitic C=8f
cmon     vout      0        1p

xwin     in        0        cparasitic C=25f
xwvout   vout      0        cparasitic C=30f
xwvb     vb        0        cparasitic C=30f

vsens    sens_src  0        1.25
rsens    sens_src  sens     1k
csensor  in        sens     10p
rsensor  in        sens     1g
iin      in        sens     pwl(0 0 {tramp} 0 {tramp+10n} {iramp} {tramp+2.5u} {iramp} {tramp+2.51u} 0
+                           {tback} 0 {tback+10n} {iramp} {tback+second} {iramp} {tback+second+10n} 0)

* ==========================================================================
*  Flip control triggered by the bench
* ==========================================================================
* Bench pulses on the trigger inputs flip the core through its own gate
* drivers, so each landing carries the converter's switch injection. Both
* are up triggers, and the second flips the other way.
xfc      vdda 0 trigger_up trigger_down rng ib_fc up33 down33 range33
+        sh0 sh0b sh1 sh1b sl0 sl0b sl1 sl1b                 flip_control
vtrigger trigger_src 0      pwl(0 0 {tflip} 0 {tflip+1n} {vdd} {tflip+100n} {vdd} {tflip+101n} 0
+                           {tflip_back} 0 {tflip_back+1n} {vdd} {tflip_back+100n} {vdd} {tflip_back+101n} 0)
rtrigger trigger_src trigger_up 1k
vhold    trigger_down 0     0
vrng     rng_src   0        {vdd*rng}
rrng     rng_src   rng      1k
cup      up33      0        10f                              $ down-shifter input and wire
cdown    down33    0        10f                              $ down-shifter input and wire
crange   range33   0        10f                              $ down-shifter input and wire
xwsh0    sh0       0        cparasitic C=10f
xwsh0b   sh0b      0        cparasitic C=10f
xwsh1    sh1       0        cparasitic C=10f
xwsh1b   sh1b      0        cparasitic C=10f
xwsl0    sl0       0        cparasitic C=6f
xwsl0b   sl0b      0        cparasitic C=6f
xwsl1    sl1       0        cparasitic C=6f
xwsl1b   sl1b      0        cparasitic C=6f

.ic v(vout)=1.25 v(in)=1.25 v(xfc.phase)=0 v(trigger_up)=0
+ v(xcore.cha)=1.25 v(xcore.chb)=1.25 v(xcore.cla)=1.25 v(xcore.clb)=1.25
* Small logic nodes in the flip control and the comparators need a tight
* charge tolerance, or the step control misses an edge at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15
* The plates of the open quad float by design and have no DC path in the
* device models.
.options rshunt=1e12

* ==========================================================================
*  Both ranges
* ==========================================================================
* Each run rests at zero input for the offset and ramps up at iramp,
* scaled with the corner's MIM, to about 0.5 V, where the converter flips.
* The current is then stopped, so that each landing holds the capacitor
* ratio and the switch injection alone. The second ramp takes u from the
* landing back to about 0.5 V for the flip the other way.
.csparam mim_value={mim_scale}
.save vout in vb
.control
let ranges = vector(2)
let ranges[0] = 1
let ranges[1] = 0
let currents = vector(2)
let currents[0] = 2.1u * mim_value
let currents[1] = 0.2u * mim_value
let seconds = vector(2)
let seconds[0] = 4.75u
let seconds[1] = 2.5u
let k = 0
while k lt 2
  let range = ranges[k]
  let current = currents[k]
  let second = seconds[k]
  alterparam rng = $&range
  alterparam iramp = $&current
  alterparam second = $&second
  reset
  let stop = 2.5u + 3.5u + 1.5u + second + 1u + 1.5u
  tran 2n $&stop 0 20n
  rusage tranpoints trantime
  let u = v(vout) - v(in)
  let lag = v(in) - v(vb)
  let back = 7.5u + second + 1u
  let back_rest = back - 0.2u
  let back_landed = back + 1.3u
  let back_end = back + 1.5u
  meas tran offset avg lag from=1.5u to=2.5u
  meas tran before avg u from=5.8u to=6u
  meas tran after avg u from=7.3u to=7.5u
  meas tran before_back avg u from=$&back_rest to=$&back
  meas tran after_back avg u from=$&back_landed to=$&back_end
  echo "current_$&k = $&current"
  echo "second_$&k = $&second"
  echo "offset_$&k = $&offset"
  echo "before_$&k = $&before"
  echo "after_$&k = $&after"
  echo "before_back_$&k = $&before_back"
  echo "after_back_$&k = $&after_back"
  let k = k + 1
end
.endc
.end
