* ==========================================================================
*  heron_afe.spice -- analog macro of heron-current
* ==========================================================================

.subckt heron_afe IN VOUT VREF IBIAS RNG FLIP_UP FLIP_DN RANGE_HI VDDA VSSA VDDD VSSD

* --------------------------------------------------------------------------
*  References and bias
* --------------------------------------------------------------------------
xladder  VREF VSSA VRP VB VRM                                ladder
xbias    VDDA VSSA IBIAS IB_OTA IB_CH IB_CL IB_FC            bias

* --------------------------------------------------------------------------
*  Integrator core
* --------------------------------------------------------------------------
xcore    VDDA VSSA VB IN VOUT IB_OTA
+        SH0 SH0B SH1 SH1B SL0 SL0B SL1 SL1B                 heron_core

* --------------------------------------------------------------------------
*  Window comparators and flip control
* --------------------------------------------------------------------------
xcmphi   VDDA VSSA VOUT IN VRP VB IB_CH CPH                  comparator_hi
xcmplo   VDDA VSSA VOUT IN VRM VB IB_CL CPL                  comparator_lo
xflip    VDDA VSSA CPH CPL RNG IB_FC UP33 DOWN33 RANGE33
+        SH0 SH0B SH1 SH1B SL0 SL0B SL1 SL1B                 flip_control

* --------------------------------------------------------------------------
*  Down-shifters to the logic supply
* --------------------------------------------------------------------------
xshup    VDDD VSSD UP33 FLIP_UP                              down_shifter
xshdown  VDDD VSSD DOWN33 FLIP_DN                            down_shifter
xshrange VDDD VSSD RANGE33 RANGE_HI                          down_shifter

* --------------------------------------------------------------------------
*  Estimated wire loads between blocks
* --------------------------------------------------------------------------
* IN and VOUT run across the core to both comparators, so they carry the
* longest wires. Switch gate lines are short but wide for the high quad.
xwin     IN    VSSA  cparasitic C=25f
xwvout   VOUT  VSSA  cparasitic C=30f
xwvb     VB    VSSA  cparasitic C=30f
xwvrp    VRP   VSSA  cparasitic C=15f
xwvrm    VRM   VSSA  cparasitic C=15f
xwcph    CPH   VSSA  cparasitic C=8f
xwcpl    CPL   VSSA  cparasitic C=8f
xwsh0    SH0   VSSA  cparasitic C=10f
xwsh0b   SH0B  VSSA  cparasitic C=10f
xwsh1    SH1   VSSA  cparasitic C=10f
xwsh1b   SH1B  VSSA  cparasitic C=10f
xwsl0    SL0   VSSA  cparasitic C=6f
xwsl0b   SL0B  VSSA  cparasitic C=6f
xwsl1    SL1   VSSA  cparasitic C=6f
xwsl1b   SL1B  VSSA  cparasitic C=6f
xwibota  IB_OTA VSSA cparasitic C=10f
xwibch   IB_CH VSSA  cparasitic C=10f
xwibcl   IB_CL VSSA  cparasitic C=10f
xwibfc   IB_FC VSSA  cparasitic C=10f
xwup     UP33  VSSA  cparasitic C=5f
xwdown   DOWN33 VSSA cparasitic C=5f
xwrange  RANGE33 VSSA cparasitic C=5f

.ends heron_afe
