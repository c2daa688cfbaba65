* heron-current power: core and gate-level logic at full scale
* ==========================================================================
*  power.sp -- supply power of both domains and the reference at 5 uA
* ==========================================================================

.include ../spice/heron_afe.spice
.include ../build/logic/heron_logic_gates.spice
.include supplies.inc
.include fixture.inc
.include sensor.inc
.include start_state.inc

.param iin=5u rng=1 vstart=1.25
.csparam analog_volts={vdd}
.csparam logic_volts={vddl}
.options method=gear reltol=1e-4 klu chgtol=1e-15

* Some kit cells hold nodes with no DC path once the macro is attached, and
* the operating point then fails. 1 TOhm from every node to ground draws a
* few nA in all, far below the microamperes measured here.
.options rshunt=1e12

* --------------------------------------------------------------------------
*  Logic as kit cells, 100 ms frames
* --------------------------------------------------------------------------
xlogic   clk rst_n flip_up flip_dn range_hi vl vl vl vl vl vl vl vh vl vh vl
+ vh vh vl vl vl vl vh vh word_0 word_1 word_2 word_3 word_4 word_5 word_6
+ word_7 word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15
+ word_16 word_17 word_18 word_19 word_valid word_range word_settled vddd 0  heron_logic_gates
vclk     clk_src   0        pulse(0 {vddl} 0 1n 1n 124n 250n)
rclk     clk_src   clk      1k
vrst     rst_src   0        pwl(0 0 0.5u 0 0.501u {vddl})
rrst     rst_src   rst_n    50
vhigh    vh        0        {vddl}
vlow     vl        0        0

* The average is taken over one flip period at full scale, 2.1 us, which
* holds one flip and eight clock cycles, because the logic runs at transistor
* level and a longer record would take hours.
.save vout flip_up flip_dn i(vdda) i(vddd) i(vref)
.control
tran 2n 3.7u 0 10n
meas tran analog_amps avg i(vdda) from=1.5u to=3.6u
meas tran logic_amps avg i(vddd) from=1.5u to=3.6u
meas tran reference_amps avg i(vref) from=1.5u to=3.6u
let analog_mw = -analog_amps * analog_volts * 1e3
let logic_mw = -logic_amps * logic_volts * 1e3
let reference_mw = -reference_amps * 2.0 * 1e3
let total = analog_mw + logic_mw + reference_mw
echo "analog_mw = $&analog_mw"
echo "logic_mw = $&logic_mw"
echo "reference_mw = $&reference_mw"
echo "total_mw = $&total"
.endc
.end
