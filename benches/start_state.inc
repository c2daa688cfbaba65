* ==========================================================================
*  start_state.inc -- operating point of the converter at a known state
* ==========================================================================

* The plates of the deselected quad float by design and have no DC path in
* the device models, and the flip control has no stable DC point while a
* comparator is high. The operating point is therefore taken in phase 0 with
* both comparators low and the plates on IN and VOUT.
*
* The integrator has no DC operating point of its own. A held VOUT leaves
* the OTA saturated, and on release VOUT and IN jump by up to 0.5 V, which
* in the low range throws VOUT out of the window. A bench switch therefore
* holds VOUT at vstart - 1.25 V above IN through the operating point, so the
* OTA starts settled in its loop, and opens 1 ns after the start. With the
* supplies up, the timer starts in a blanking, part charged so that it arms
* after about 200 ns.
.model startswitch sw vt=0.5 vh=0.1 ron=1k roff=1e16
vstartctl startctl 0        pwl(0 1 1n 1 2n 0)
sstart    vout     startofs startctl 0 startswitch
vstartofs startofs in       {vstart-1.25}

.ic v(xdut.xflip.phase)=0 v(xdut.cph)=0 v(xdut.cpl)=0
+ v(xdut.xcore.cha)=1.25 v(xdut.xcore.chb)={vstart} v(xdut.xcore.cla)=1.25 v(xdut.xcore.clb)={vstart}
+ v(xdut.xflip.xtimer.timer)={0.15*supply_start} v(xdut.xflip.xtimer.blank)={vdd*supply_start}
