* ==========================================================================
*  sensor.inc -- electrochemical sensor model and input current
* ==========================================================================

vsens    sens_src  0        1.25
rsens    sens_src  sens     1k
csensor  in        sens     10p
rsensor  in        sens     1g
iin      in        sens     {iin}

