* heron-current power: logic as kit cells at full scale
* ==========================================================================
*  power_logic.sp -- heron_logic gates, 4 MHz, toggles at 500 kHz
* ==========================================================================

.include ../build/logic/heron_logic_gates.spice
.include supplies.inc

.csparam logic_volts={vddl}
.options method=gear reltol=1e-4 klu
.options rshunt=1e12

* --------------------------------------------------------------------------
*  Logic with 100 ms frames
* --------------------------------------------------------------------------
xlogic   clk rst_n flip_up flip_dn range_hi vl vl vl vl vl vl vl vh vl vh vl
+ vh vh vl vl vl vl vh vh word_0 word_1 word_2 word_3 word_4 word_5 word_6
+ word_7 word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15
+ word_16 word_17 word_18 word_19 word_valid word_range word_settled vddd 0  heron_logic_gates

* --------------------------------------------------------------------------
*  Clock, reset and toggles, 1 ns edges through 1 kOhm
* --------------------------------------------------------------------------
* FLIP_UP toggles once in the 2 us window, as the down-shifter does at full
* scale, and FLIP_DN and RANGE_HI hold.
vclk     clk_src   0        pulse(0 {vddl} 0 1n 1n 124n 250n)
rclk     clk_src   clk      1k
vrst     rst_src   0        pwl(0 0 0.5u 0 0.501u {vddl})
rrst     rst_src   rst_n    1k
vup      up_src    0        pwl(0 0 1.6u 0 1.601u {vddl})
rup      up_src    flip_up  1k
vdown    flip_dn   0        0
vrange   range_hi  0        {vddl}
vhigh    vh        0        {vddl}
vlow     vl        0        0

.save i(vddd)
.control
tran 2n 2.6u 0 10n
rusage tranpoints trantime
meas tran logic_amps avg i(vddd) from=0.6u to=2.6u
let logic_mw = -logic_amps * logic_volts * 1e3
echo "logic_mw = $&logic_mw"
.endc
.end
