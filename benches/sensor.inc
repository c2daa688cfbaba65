* ==========================================================================
*  sensor.inc -- electrochemical sensor model and input current
* ==========================================================================

* A deck may start with a positioning current ipos for tpos, which ramps
* VOUT from the window centre towards a threshold before iin is applied.
* The operating point can only be taken at the centre, and a closed-loop
* ramp leaves the OTA settled where an .ic elsewhere would not. A deck
* may also reverse the input to irev at trev.
.param ipos=0 tpos=1n trev=1 irev=0

vsens    sens_src  0        1.25
rsens    sens_src  sens     1k
csensor  in        sens     10p
rsensor  in        sens     1g
iin      in        sens     pwl(0 {ipos} {tpos} {ipos} {tpos+10n} {iin} {trev} {iin} {trev+10n} {irev})
