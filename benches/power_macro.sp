* heron-current power: analog macro at full scale
* ==========================================================================
*  power_macro.sp -- macro supplies and reference over one flip period
* ==========================================================================

.include ../spice/heron_afe.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc
.include start_state.inc

.param iin=5u rng=1 vstart=1.25
.csparam analog_volts={vdd}
.csparam logic_volts={vddl}
.options method=gear reltol=1e-4 klu
.options rshunt=1e12

* The flips toggle the down-shifters on VDDD, so their share of the logic
* domain is taken here. The window holds one flip period at full scale.
.save flip_up i(vdda) i(vddd) i(vref)
.control
tran 2n 3.7u 0 10n
rusage tranpoints trantime
meas tran analog_amps avg i(vdda) from=1.5u to=3.6u
meas tran shifter_amps avg i(vddd) from=1.5u to=3.6u
meas tran reference_amps avg i(vref) from=1.5u to=3.6u
let analog_mw = -analog_amps * analog_volts * 1e3
let shifter_mw = -shifter_amps * logic_volts * 1e3
let reference_mw = -reference_amps * 2.0 * 1e3
echo "analog_mw = $&analog_mw"
echo "shifter_mw = $&shifter_mw"
echo "reference_mw = $&reference_mw"
.endc
.end
