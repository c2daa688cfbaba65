down_shifter bench
* ==========================================================================
*  down_shifter.sp -- edge delays and static current of the down-shifter
* ==========================================================================

vdda      vdda     0        {vdd}
vddd      vddd     0        {vddl}

* 3.3 V logic edge, 1 ns ramps through 50 ohm
va        a_src    0        pulse(0 {vdd} 20n 1n 1n 80n 200n)
ra        a_src    a        50

xshift    vddd     0  a  y  down_shifter
cload     y        0  10f

.tran 0.02n 200n
.save v(vdda) v(vddd) v(a) v(y) i(vddd)

.control
run
let an     = v(a)/v(vdda)
let yn     = v(y)/v(vddd)
let idd    = -i(vddd)

let t_a_rise = -1
let t_a_fall = -1
let t_y_rise = -1
let t_y_fall = -1
meas tran t_a_rise  when an=0.5 rise=1
meas tran t_y_rise  when yn=0.5 rise=1
meas tran t_a_fall  when an=0.5 fall=1
meas tran t_y_fall  when yn=0.5 fall=1
meas tran i_high    avg idd from=60n  to=100n
meas tran i_low     avg idd from=160n to=200n

let found = (t_a_rise gt 0) and (t_y_rise gt 0) and (t_a_fall gt 0) and (t_y_fall gt 0)
if found = 0
  echo "down_shifter_meas_failed = 1"
  quit 1
end

let rise_ns   = (t_y_rise - t_a_rise)*1e9
let fall_ns   = (t_y_fall - t_a_fall)*1e9
let static_na = max(abs(i_high), abs(i_low))*1e9
echo "ds_rise_ns = $&rise_ns"
echo "ds_fall_ns = $&fall_ns"
echo "ds_static_na = $&static_na"
.endc
.end
