* ==========================================================================
*  supplies.inc -- analog and logic supplies through package resistance
* ==========================================================================

* Supplies start at full value unless a deck ramps them from zero.
.param supply_start=1 supply_ramp=1n

vdda     vdda_src  0        pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
rdda     vdda_src  vdda     0.5
vddd     vddd_src  0        pwl(0 {vddl*supply_start} {supply_ramp} {vddl})
rddd     vddd_src  vddd     0.5
