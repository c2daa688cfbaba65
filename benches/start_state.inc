* ==========================================================================
*  start_state.inc -- operating point of the converter at a known state
* ==========================================================================

* The plates of the deselected quad float by design and have no DC path in
* the device models, and the flip control has no stable DC point while a
* comparator is high. The operating point is therefore taken in phase 0 with
* both comparators low, VOUT at vstart and the plates on IN and VOUT.
.ic v(vout)={vstart} v(in)=1.25 v(xdut.xflip.phase)=0 v(xdut.cph)=0 v(xdut.cpl)=0
+ v(xdut.xcore.cha)=1.25 v(xdut.xcore.chb)={vstart} v(xdut.xcore.cla)=1.25 v(xdut.xcore.clb)={vstart}
