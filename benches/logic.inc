* ==========================================================================
*  logic.inc -- heron_logic co-simulated in Icarus, with clock and reset
* ==========================================================================

* Clock and reset drive only the bridge into the co-simulated logic, so they
* carry no capacitance, which would cost the step control a picosecond time
* constant at every edge. A digital clock source is no use here, because its
* events run ahead of a rejected analog step and Icarus cannot step back.
* The frame length comes from the deck's own aframe line.

* --------------------------------------------------------------------------
*  Clock and reset, 1.2 V with 1 ns edges through 50 ohm
* --------------------------------------------------------------------------
vclk     clk_src   0        pulse(0 {vddl} 0 1n 1n 124n 250n)
rclk     clk_src   clk      50
vrst     rst_src   0        pwl(0 0 3u 0 3.001u {vddl})
rrst     rst_src   rst_n    50
vhigh    vh        0        {vddl}
vlow     vl        0        0

* --------------------------------------------------------------------------
*  Bridges and logic
* --------------------------------------------------------------------------
ain      [clk rst_n flip_up flip_dn range_hi] [dclk drst dup ddown drange] tologic
alogic   [dclk drst dup ddown drange dfc18 dfc17 dfc16 dfc15 dfc14 dfc13 dfc12 dfc11 dfc10 dfc9 dfc8 dfc7 dfc6 dfc5 dfc4 dfc3 dfc2 dfc1 dfc0] [dw19 dw18 dw17 dw16 dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dvalid drng dsettled] heron
aword    [dw19 dw18 dw17 dw16 dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dvalid drng dsettled] [w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 valid wrange settled] toanalog

* One threshold, so that no edge passes through an unknown state, which
* Verilog would count as a second edge.
.model tologic  adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n
.model toanalog dac_bridge out_low=0 out_high=1
.model heron    d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/heron_logic.vvp"]
