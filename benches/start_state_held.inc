* ==========================================================================
*  start_state_held.inc -- operating point held by initial conditions
* ==========================================================================

* The decks that measure picoamperes set gmin to 1e-15 S, and with the
* start switch of start_state.inc closed around the OTA their operating
* point does not converge; nor does that of the model's low-range rate runs
* in some extracted cores. They hold VOUT and IN instead, and the low
* range takes the settling jump of the OTA within its first microseconds,
* long before the slopes are measured. The timer starts part charged in a
* blanking, as in start_state.inc.
.ic v(vout)={vstart} v(in)=1.25 v(xdut.xflip.phase)=0 v(xdut.cph)=0 v(xdut.cpl)=0
+ v(xdut.xcore.cha)=1.25 v(xdut.xcore.chb)={vstart} v(xdut.xcore.cla)=1.25 v(xdut.xcore.clb)={vstart}
+ v(xdut.xflip.xtimer.timer)={0.15*supply_start} v(xdut.xflip.xtimer.blank)={vdd*supply_start}
