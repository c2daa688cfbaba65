* heron-current model blocks: loop delay from each comparator to the switch
* ==========================================================================
*  delay.sp -- loop delay against ramp slope, and blanking
* ==========================================================================

* The trip points come from the trip deck of the same corner, relative to
* the ladder taps, and the script that runs both replaces this line.
.param trip_hi=0 trip_lo=0
.param slope=5e5 approach=300n

* ==========================================================================
*  Supplies, references and bias
* ==========================================================================

vdda     vdda      0        {vdd}
vref     vref_src  0        2.0
rref     vref_src  vref     50
ibias    vdda      ibias    2u
ribias   vdda      ibias    100meg
vrng     rng       0        {vdd}

xladder  vref 0 vrp vb vrm                                   ladder
xbias    vdda 0 ibias ib_ota ib_ch ib_cl ib_fc               bias

* ==========================================================================
*  Comparators on a bench integrator output
* ==========================================================================
* u is ramped through each trip point at the slope under test. Each ramp
* starts after a rest far enough inside the window for the preamplifier
* to follow the ramp as it does in the converter. It runs past the
* crossing for 200 ns and 0.5 mV, then returns to the centre before the
* blanking ends, because a comparator still high would flip again.
.param cross_hi={0.5+trip_hi} cross_lo={0.5+trip_lo}
.param gap_hi={max(5m, slope*approach)} gap_lo={max(5m, slope*approach)}
.param past={0.5m + slope*200n}
.param rise_start=0.5u
.param rise_end={rise_start + (gap_hi+past)/slope}
.param fall_start={rise_end + 1.2u}
.param fall_end={fall_start + (gap_lo+past)/slope}
vvo      vo_src    0        pwl(0 1.25 {rise_start-200n} 1.25 {rise_start-190n} {1.25+cross_hi-gap_hi}
+                           {rise_start} {1.25+cross_hi-gap_hi} {rise_end} {1.25+cross_hi+past}
+                           {rise_end+10n} 1.25
+                           {fall_start-200n} 1.25 {fall_start-190n} {1.25-cross_lo+gap_lo}
+                           {fall_start} {1.25-cross_lo+gap_lo} {fall_end} {1.25-cross_lo-past}
+                           {fall_end+10n} 1.25)
rvo      vo_src    vo       50
vin      in_src    0        1.25
rin      in_src    in       1k
cin      in        0        10p

xcmphi   vdda 0 vo in vrp vb ib_ch cph                       comparator_hi
xcmplo   vdda 0 vo in vrm vb ib_cl cpl                       comparator_lo
xwvo     vo        0        cparasitic C=30f
xwin     in        0        cparasitic C=25f
xwvb     vb        0        cparasitic C=30f
xwvrp    vrp       0        cparasitic C=15f
xwvrm    vrm       0        cparasitic C=15f
xwcph    cph       0        cparasitic C=8f
xwcpl    cpl       0        cparasitic C=8f

* ==========================================================================
*  Flip control driving the drawn core
* ==========================================================================
* The core's OTA is left without bias and both of its terminals are held
* at the window centre, so its gate lines carry the switch load of the
* converter with the plates at their working bias, and a flip moves no
* charge that would cost time steps here.
xfc      vdda 0 cph cpl rng ib_fc up33 down33 range33
+        sh0 sh0b sh1 sh1b sl0 sl0b sl1 sl1b                 flip_control
xcore    vdda 0 vb centre centre vdda sh0 sh0b sh1 sh1b sl0 sl0b sl1 sl1b  heron_core
xdota    ib_ota ib_ota vdda vdda sg13_hv_pmos w=4u l=2u ng=1 m=1      $ OTA mirror input, as in the core
cup      up33      0        10f                              $ down-shifter input and wire
cdown    down33    0        10f                              $ down-shifter input and wire
crange   range33   0        10f                              $ down-shifter input and wire
vcentre  centre_src 0       1.25
rcentre  centre_src centre  100
xwsh0    sh0       0        cparasitic C=10f
xwsh0b   sh0b      0        cparasitic C=10f
xwsh1    sh1       0        cparasitic C=10f
xwsh1b   sh1b      0        cparasitic C=10f
xwsl0    sl0       0        cparasitic C=6f
xwsl0b   sl0b      0        cparasitic C=6f
xwsl1    sl1       0        cparasitic C=6f
xwsl1b   sl1b      0        cparasitic C=6f

.ic v(xfc.phase)=0 v(cph)=0 v(cpl)=0
+ v(xcore.cha)=1.25 v(xcore.chb)=1.25 v(xcore.cla)=1.25 v(xcore.clb)=1.25
* Small logic nodes in the flip control and the comparators need a tight
* charge tolerance, or the step control misses an edge at a slow crossing.
.options method=gear reltol=1e-4 klu chgtol=1e-15
.options rshunt=1e12

* ==========================================================================
*  One run for each slope
* ==========================================================================
* The delay runs from u crossing the comparator's own trip point to the
* break of the closed switch pair, because the flipped capacitor holds its
* voltage from the break on.
.csparam supply={vdd}
.csparam trip_up={trip_hi}
.csparam trip_down={trip_lo}
.save vo in vrp vb vrm cph cpl sh0 sh0b sh1 sh1b xfc.armed
.control
let slopes = vector(4)
let slopes[0] = 2e3
let slopes[1] = 2e4
let slopes[2] = 2e5
let slopes[3] = 5e5
let half = supply / 2
set half = $&half
let k = 0
while k lt 4
  let rate = slopes[k]
  let longest = 1m / rate
  if longest gt 50n
    let longest = 50n
  end
  if longest lt 2n
    let longest = 2n
  end
  let approach = 300n
  let gap = rate * approach
  if gap lt 5m
    let gap = 5m
  end
  let past = 0.5m + rate * 200n
  let rise_end = 0.5u + (gap + past) / rate
  let fall_start = rise_end + 1.2u
  let fall_end = fall_start + (gap + past) / rate
  let stop = fall_end + 0.3u
  alterparam slope = $&rate
  reset
  tran 0.1n $&stop 0 $&longest
  rusage tranpoints trantime

  let u = v(vo) - v(in)
  let above = u - (v(vrp) - v(vb) + trip_up)
  let below = u - (v(vrm) - v(vb) - trip_down)
  let on_0 = (v(sh0) + (supply - v(sh0b)) - abs(v(sh0) - (supply - v(sh0b)))) / 2
  let on_1 = (v(sh1) + (supply - v(sh1b)) - abs(v(sh1) - (supply - v(sh1b)))) / 2
  let on_any = on_0 + on_1
  meas tran cross_up when above=0 rise=1
  let early_up = cross_up - 30n
  meas tran break_up when on_any=$half fall=1 from=$&early_up
  meas tran cross_down when below=0 fall=1 from=$&fall_start
  let early_down = cross_down - 30n
  meas tran break_down when on_any=$half fall=1 from=$&early_down
  let delay_up = break_up - cross_up
  let delay_down = break_down - cross_down
  echo "slope_$&k = $&rate"
  echo "delay_hi_$&k = $&delay_up"
  echo "delay_lo_$&k = $&delay_down"
  if k eq 0
    meas tran blank_start when v(cph)=$half rise=1
    meas tran blank_stop when v(xfc.armed)=$half rise=1 from=$&blank_start
    let blanking = blank_stop - blank_start
    echo "blanking = $&blanking"
  end
  let k = k + 1
end
.endc
.end
