* heron-current model blocks: input-referred current noise of both ranges
* ==========================================================================
*  noise.sp -- integrating-phase noise of the core with the sensor
* ==========================================================================

.param rng=1

* ==========================================================================
*  Supplies, references and bias
* ==========================================================================

vdda     vdda      0        {vdd}
vref     vref_src  0        2.0
rref     vref_src  vref     100
vbench   bench     0        1.25
ibias    vdda      ibias    2u
ribias   vdda      ibias    1g

xladder  vref 0 vrp vb vrm                                   ladder
xbias    vdda 0 ibias ib_ota ib_ch ib_cl ib_fc               bias
xdch     ib_ch ib_ch 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1         $ upper comparator bias input
xdcl     ib_cl ib_cl vdda vdda sg13_hv_pmos w=8u l=2u ng=1 m=1   $ lower comparator bias input
xdfc     ib_fc ib_fc 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1         $ flip-control bias input

* ==========================================================================
*  Drawn core in phase 0 of the selected range, with the sensor
* ==========================================================================

xcore    vdda 0 vb in vout ib_ota gh0 gh0b gh1 gh1b gl0 gl0b gl1 gl1b  heron_core
csen     in        bench    10p
rsen     in        bench    1g
iin      0         in       dc 0 ac 1
cmon     vout      0        1p
xwin     in        0        cparasitic C=25f
xwvout   vout      0        cparasitic C=30f
xwvb     vb        0        cparasitic C=30f

vgh0     gh0       0        {vdd*rng}
vgh0b    gh0b      0        {vdd*(1-rng)}
vgh1     gh1       0        0
vgh1b    gh1b      0        {vdd}
vgl0     gl0       0        {vdd*(1-rng)}
vgl0b    gl0b      0        {vdd*rng}
vgl1     gl1       0        0
vgl1b    gl1b      0        {vdd}

* The integrator has no DC feedback, so a huge inductor closes it at DC
* only. The plates of the open quad float by design and get 1 TOhm to
* ground for the operating point, and the low range at the fast corner
* finds its operating point only from the window centre.
ldc      vout      in       1e12
.options rshunt=1e12
.nodeset v(in)=1.25 v(vout)=1.25 v(xcore.cha)=1.25 v(xcore.chb)=1.25 v(xcore.cla)=1.25 v(xcore.clb)=1.25

* ==========================================================================
*  Noise from 1 Hz to 1 kHz, both ranges
* ==========================================================================
* KLU breaks .noise, so the default solver is kept here.
.control
let ranges = vector(2)
let ranges[0] = 1
let ranges[1] = 0
let k = 0
while k lt 2
  let range = ranges[k]
  alterparam rng = $&range
  destroy all
  reset
  op
  noise v(vout) iin dec 50 1 1k
  setplot noise2
  let total = inoise_total
  echo "noise_$&k = $&total"
  setplot const
  let k = k + 1
end
.endc
.end
