* ==========================================================================
*  fixture.inc -- bench sources and loads around heron_afe
* ==========================================================================

* --------------------------------------------------------------------------
*  Reference, bias and range select
* --------------------------------------------------------------------------
vref     vref_src  0        2.0
rref     vref_src  vref     50
* The bias current is present from the start unless a deck delays it.
.param bias_start=2u bias_delay=0
ibias    vdda      ibias    pwl(0 {bias_start} {bias_delay+1n} {bias_start} {bias_delay+0.5u} 2u)
ribias   vdda      ibias    100meg
* A deck may swap the range at rng_swap and back at rng_back.
.param rng_swap=1 rng_back=2
vrng     rng_src   0        pwl(0 {rng*vdd} {rng_swap} {rng*vdd} {rng_swap+1n} {(1-rng)*vdd}
+                           {rng_back} {(1-rng)*vdd} {rng_back+1n} {rng*vdd})
rrng     rng_src   rng      1k

* --------------------------------------------------------------------------
*  Macro and its loads
* --------------------------------------------------------------------------
xdut     in vout vref ibias rng flip_up flip_dn range_hi vdda 0 vddd 0  heron_afe
cmon     vout      0        1p
cup      flip_up   0        5f
cdown    flip_dn   0        5f
crange   range_hi  0        5f
