.. ==========================================================================
..  datasheet.in.rst -- datasheet template of heron-current
.. ==========================================================================

.. The results tables are filled in by make datasheet (tools/datasheet.py).

==============================================
heron-current two-range current-input ADC
==============================================

1. Description
==============

heron-current converts a sensor current of up to 5 uA into signed words with
first-order noise shaping. It is an asynchronous hourglass converter on IHP
SG13G2. A capacitive TIA holds the sensor input IN at VB = 1.25 V. When the
voltage across the feedback network, VOUT - V(IN), reaches +0.5 V or -0.5 V,
the hourglass switch reverses the terminals of the flipped capacitor C. The
output is reflected about the input and keeps ramping the same way. Each flip
moves one charge packet of about C x 1.0 V, a flip at the upper edge counts
up and one at the lower edge counts down, and the logic returns the number of
flips in each frame. The TIA is never reset and there is no feedback DAC.

A fixed capacitor CFIX of 0.5 pF stays between IN and VOUT in both ranges, so
that the output lands inside the opposite edge after a flip (48 mV inside in
the high range, at the centre in the low range) and any state outside the
window decays in a few flips.

2. Ranges
=========

The range is selected by RNG, as the following table gives.

=====  ===========  ============  ===========  ===============  ================
RNG    C (flipped)  Gain          Full scale   Full-scale rate  LSB at 100 ms
=====  ===========  ============  ===========  ===============  ================
1      10 pF        100 kHz/uA    5 uA         500 kHz          100 pA
0      0.5 pF       2 MHz/uA      250 nA       500 kHz          5 pA
=====  ===========  ============  ===========  ===============  ================

The gain ratio, low over high, is stated as 20.0.

3. Ports
========

The analog macro heron_afe has the following ports.

============  =========  ===================================================
Port          Direction  Description
============  =========  ===================================================
IN            in         Sensor input, held at VB
VOUT          out        Integrator output, monitor only, at most 1 pF
VREF          in         2.0 V reference
IBIAS         in         2 uA bias current sunk by the macro
RNG           in         3.3 V CMOS, 1 selects the high range
FLIP_UP       out        1.2 V toggle, one change for each up flip
FLIP_DN       out        1.2 V toggle, one change for each down flip
RANGE_HI      out        1.2 V copy of RNG
VDDA, VSSA    supply     3.0 to 3.6 V analog supply
VDDD, VSSD    supply     1.08 to 1.32 V logic supply
============  =========  ===================================================

The logic heron_logic runs on a 4 MHz clock and has the following ports.

==================  =========  =============================================
Port                Direction  Description
==================  =========  =============================================
clk, rst_n          in         4 MHz clock, asynchronous active-low reset
flip_up, flip_down  in         Toggles from the macro, asynchronous
range_hi            in         Range from the macro, asynchronous
frame_cycles[18:0]  in         Frame length in clock cycles, static
word[19:0]          out        Signed flips in the last frame, modulo 2^20
word_valid          out        One-cycle strobe at each frame end
word_range          out        Range at the frame end
word_settled        out        Low for two frames after reset and after a
                               range change in this or the previous frame
==================  =========  =============================================

The toggles are synchronised by two flip-flops and edge-detected. An up and
a down edge in the same cycle cancel. At reset the edge registers follow the
synchronised toggles for three cycles before anything is counted, because the
toggles of the macro have no reset.

4. Characteristics
==================

The following tables give every row of the specification and of the
project's own with its worst figure at each corner. Limits are the
specification's in the first table and the project's own in the others.
Each figure comes from the model, from a schematic, or from the drawn core
heron_core as extracted from its layout with the other blocks as schematics
with estimated wire loads, as the column Source says. The corners are tt
(3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, 0 C) and fast (ff, 3.6 V,
1.32 V, 70 C). The status is signoff's, which names the netlist of the
configuration (the schematic, for the configuration of the whole macro)
even where the bench simulated the extracted core. Rows that are missed,
and parts that are not built, are listed with their reasons in
signoff/pending.

.. results:: run

The specification's rows are the following.

.. results:: specification

The linearity row is measured on positive inputs. From -50 nA to -5 uA
the deviation reaches 2.76% at tt, 2.65% slow and 2.97% fast
(heron-current negative transfer).

The rows of the project's own are the following.

.. results:: own

The drawn core is judged alone by its own configuration, with the
following rows.

.. results:: core

The noise figure is a .noise estimate of the integrating phase, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The dynamic range is taken from the model with the parameters
that the block simulations of the same corner gave. At each corner the
model's zero-input current is swept from zero to one count a word, and the
lowest figure is reported. The worst case is half a count a word, where
the words alternate between two values.

.. figure:: noise.png

   Input-referred current noise density of the integrator with the sensor,
   a .noise estimate of the integrating phase at tt (noise bench of the
   run above).

5. Behaviour at the input
=========================

At each flip the switch reconnects the flipped capacitor across IN and
VOUT, so IN leaves VB until the OTA has slewed VOUT onto its new ramp. The
sensor therefore sees a short step at every flip. The following table gives
the peak of V(IN) - VB after a flip and its width at half the peak, from
the recovery bench (high range, 50 nA and 5 uA, both signs) and the ratio
bench (low range at 100 nA).

.. results:: input

After the step, VOUT - V(IN) is back within 2 mV of its new ramp within the
recovery time of the project's rows. Because IN returns to VB, the charge
that the step draws from the sensor capacitance is given back, and the
words hold to the applied charge (the convert rows).

6. Model
========

The real-number model heron_model (rtl/heron_model.sv) computes the next
flip time from the ramp slope iin / (C + CFIX). A flip is triggered when
VOUT - V(IN) crosses a ladder threshold plus the comparator's trip offset,
and happens after the loop delay, which the model interpolates in the ramp
slope. The output then lands at -u (C - CFIX) / (C + CFIX), the flip moves
2 C u, and the blanking masks both comparators. The zero-input current is
the leakage plus the OTA offset across the 1 GOhm sensor, and the noise is
a Gaussian current held for 1 / (2 x 1 kHz) with the rms of the .noise
result. Every parameter comes from the block simulations of the model
bench at the same corner, with the drawn core extracted, except the delay
from a comparator that is already high at the end of the blanking to the
switch, which is the plan's 2 ns for the flip control and gate drive. The
model bench compares the model's flip rate with the transistors' at 50 nA
and 2 uA in the high range and at 5 nA and 200 nA in the low range, with
short transistor runs that start 0.1 V below VR+.

The following table gives the records that are too long for the
transistors, at each corner.

.. results:: model

.. figure:: transfer.png

   Flip rate and its deviation from the gain fitted through zero against
   the input current, both ranges, model at each corner. Above 250 nA the
   low range is over its full scale.

.. figure:: zero_input.png

   Histogram of 1,000 zero-input low-range words of 100 ms at each
   corner's own zero-input current, model.

.. figure:: linearity.png

   Deviation of each linearity point from the gain fitted through zero, at
   tt, slow and fast, positive inputs, extracted core (make plots after a
   sign-off run).

7. Blocks
=========

The macro contains the drawn core heron_core and six leaf schematics (sch/),
as the following table gives.

==================  ==========================================================
Block               Content
==================  ==========================================================
ota                 Two-stage Miller OTA, sg13_hv PMOS input pair of 200 um2 a
                    device, 10 uA tail and 80 uA second stage, 1.2 pF Miller
                    capacitor with a 10.4 kOhm nulling resistor (in the core)
hourglass_switch    Two quads of the T-switch cell tswitch, whose middle node
                    is tied to VB while open. IN-side wells on VB, plate-side
                    wells on VDDA (in the core)
capacitor_bank      49 units of 0.5 pF cap_cmim in a 7 x 7 common-centroid
                    grid: 20 high, 1 low, CFIX and 27 dummies (in the core)
comparator_hi       NMOS differential-difference preamplifier on (VOUT, VR+)
                    and (IN, VB), two gain stages, inverters
comparator_lo       The same with PMOS pairs on (VOUT, VR-) and (IN, VB)
flip_control        A direction arbiter whose two latches take CPH and CPL
                    while armed, a 600 ns blanking timer (a MIM ramp into a
                    differential pair with a switched reference), toggle
                    flip-flops for the phase, FLIP_UP and FLIP_DN, and one
                    gate driver for each pair of switch gates, whose make is
                    slowed by a long device, 2 um at the output for the low
                    quad
ladder              Eight 25 kOhm rppd units across VREF, 5 pF on each tap
bias                Self-biased cascoded mirrors from IBIAS
down_shifter        sg13_hv inverter on VDDD, then an sg13_lv inverter
==================  ==========================================================

The arbiter grants exactly one direction when CPH and CPL rise within 200 ps
of each other, and CPH when both are high at the end of a blanking. The
grant toggles the phase, toggles FLIP_UP or FLIP_DN and empties the timer
at once, and the timer re-arms the arbiter when the blanking ends.

8. Over-range and range change
==============================

Up to twice full scale no flip is lost. Above about 2.2 times full scale
the ramp reaches the threshold before the blanking ends, so each flip fires
at the end of the blanking and moves more than one packet, and the words
under-read while the input lasts. The converter returns
without a reset. The following table gives the over-range bench (high range,
5 us frames, the input held until 18 us and then 4 uA) and the range-change
bench (low range at 200 nA, 10 us in the high range from the middle of one
frame to the middle of the next but one) at each corner. It is a record of
``make overrange`` (``signoff sim ... overrange --at scale=2,4`` and
``range_change``) on revision b9c60a2. The typical corner's rows are run
again in every sign-off run and are in the tables of section 4. The model
shows the same under-read above 2.2 times full scale (section 6).

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - Row
     - tt
     - slow
     - fast
   * - Flip rate at twice full scale, below iin / (C x 1 V)
     - at most 10%
     - 4.8%
     - 4.1%
     - 5.4%
   * - Flip rate at four times full scale, below iin / (C x 1 V)
     - printed
     - 18.1%
     - 10.2%
     - 25.4%
   * - Worst word of the second and third frames after the return to 4 uA
     - at most 1.5 counts
     - 0 counts
     - 0.82 counts
     - 0.22 counts
   * - Words against toggle edges, both over-range runs
     - 0 counts
     - 0
     - 0
     - 0
   * - Settled low-range words after the visit to the high range
     - at most 1.5 counts
     - 0 counts
     - 0.18 counts
     - 0.22 counts
   * - Words against toggle edges across both range changes
     - 0 counts
     - 0
     - 0
     - 0
   * - Jump of VOUT when the low quad returns
     - printed
     - -18 mV
     - 209 mV
     - 220 mV

The low quad keeps the charge of its last phase on its floating plates while
the high range is selected, within 0.7 mV over 10 us. When it returns, that
charge is shared with CFIX and VOUT jumps by up to about 0.2 V, by how much
depends on the charge left on the plates (-18 mV at tt, 209 mV at slow,
220 mV at fast). The loop takes the jump up in its next flips, and the frame
of the return can read one count low.
word_settled is low for that frame and the next, and the settled words are
right again.

A reversal of the input inside one blanking is not lossless at any level.
After an up flip the output lands about 48 mV inside the lower edge, and if
the input has turned to -5 uA, VOUT - V(IN) passes the lower threshold
within about 200 ns (170 ns after the up flip's count pulse at tt, in a
rerun of the reversal deck of the CI run of 13ad0a2 that saved its
waveforms), while IN settles from the flip. The down flip then waits for the end of the blanking
and moves about 1.5 packets for one count, so about half a count is lost.
Any reversal larger than about 0.8 uA within one blanking loses part of a
count. The row reversal_loss of section 4 measures the loss for +5 uA
turned to -5 uA 3 to 7 ns after the count pulse of an up flip (CI run of
13ad0a2), from VOUT - V(IN) where the
switch breaks.

9. Verification
===============

Every row is a bench of signoff/heron.toml and is run by ``signoff run`` at
the typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C) and fast (ff, 3.6 V,
70 C) corners, with fixed-seed mismatch where the row asks for it. Every
bench that includes heron_afe simulates the drawn core as extracted from its
layout (capacitance only), with the other blocks as schematics with
estimated wire loads (kit cparasitic). The benches that take the OTA, the
switch or the bank alone (offset, noise, stability, ota_ac, switch) run on
their schematics. signoff/heron_core.toml judges the core's DRC, LVS and
extraction. Noise is a .noise
estimate of the integrating phase, since ngspice has no periodic noise
analysis and its devices are silent in transient.

The negative transfer, the linearity runs with every current turned round
from -50 nA to -5 uA, is recorded at every corner by ``make negative`` in
heron-current negative transfer, and its largest deviations are given in
section 4. Every sign-off run holds the -5 uA point of the linearity
bench to the gain fitted to the positive points. The negative points
deviate more than the positive points, because a negative input flips
only through the lower comparator, whose lag is the longer of the two.

Rows not yet met and parts not yet built are listed in signoff/pending with
their reasons. The design failures met so far are in the failure notes of the
project, and the faults found in the plan with the runs that cover them are
in its design review.
