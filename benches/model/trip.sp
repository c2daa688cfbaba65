* heron-current model blocks: ladder taps and static comparator trip points
* ==========================================================================
*  trip.sp -- ladder window and comparator trip points
* ==========================================================================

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
xdota    ib_ota ib_ota vdda vdda sg13_hv_pmos w=4u l=2u ng=1 m=1    $ OTA mirror input, as in the core
xdfc     ib_fc ib_fc 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1     $ flip-control bias load, as in the noise bench

* ==========================================================================
*  Comparators, each on its own integrator output
* ==========================================================================
* IN sits on its own source at the window centre. Each comparator output
* carries the arbiter input gates of the flip control and its wire.

vin      in        0        1.25
vvohi    vohi      0        1.75
vvolo    volo      0        0.75
xcmphi   vdda 0 vohi in vrp vb ib_ch cph                     comparator_hi
xcmplo   vdda 0 volo in vrm vb ib_cl cpl                     comparator_lo
xldhn    0 cph 0 0           sg13_hv_nmos w=3u l=0.45u
xldhp    vdda cph vdda vdda  sg13_hv_pmos w=2u l=0.45u
xldln    0 cpl 0 0           sg13_hv_nmos w=1.5u l=0.45u
xldlp    vdda cpl vdda vdda  sg13_hv_pmos w=2u l=0.45u
xwcph    cph       0        cparasitic C=8f
xwcpl    cpl       0        cparasitic C=8f
xwvrp    vrp       0        cparasitic C=15f
xwvrm    vrm       0        cparasitic C=15f
xwvb     vb        0        cparasitic C=30f

* ==========================================================================
*  Window and trip points
* ==========================================================================
* The sweeps run 60 mV around each tap in 100 uV steps, so the crossing is
* interpolated well inside one step of the preamplifier's linear range.
.csparam supply={vdd}
.control
op
let window_hi = v(vrp) - v(vb)
let window_lo = v(vb) - v(vrm)
echo "window_hi = $&window_hi"
echo "window_lo = $&window_lo"

* Sweep limits outlive the operating point's plot as variables
let limit = v(in) + window_hi - 0.03
set start_hi = $&limit
let limit = v(in) + window_hi + 0.03
set stop_hi = $&limit
let limit = v(in) - window_lo + 0.03
set start_lo = $&limit
let limit = v(in) - window_lo - 0.03
set stop_lo = $&limit
let limit = supply / 2
set half = $&limit

dc vvohi $start_hi $stop_hi 100u
let u_hi = v(vohi) - v(in)
meas dc trip_up find u_hi when v(cph)=$half rise=1
echo "crossing_hi = $&trip_up"

dc vvolo $start_lo $stop_lo -100u
let u_lo = v(volo) - v(in)
meas dc trip_down find u_lo when v(cpl)=$half rise=1
echo "crossing_lo = $&trip_down"
.endc
.end
