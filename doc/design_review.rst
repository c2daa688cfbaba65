.. ==========================================================================
..  design_review.rst -- faults found in the plan and the runs that cover them
.. ==========================================================================

=======================
heron-current review
=======================

1. First review of the plan
===========================

The plan was reviewed before any design work, by reading the specification,
its limits and the plan and by working cases by hand. The table gives each
fault with its failing case, its severity, the fix taken into the plan and the
bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 5 uA the OTA lag holds IN about 7.6 mV off VB and adds to the
       overshoot, compressing the rate by 2.5%.
     - fatal
     - Differential-difference comparators compare VO - V(IN) with the
       ladder taps. Loop delay budgeted at 8 ns.
     - ``linearity`` (prints ``vin_minus_vb_mv`` at 5 uA and the
       least-squares deviation)
   * - R2
     - Plain open switches across VO - V(IN) leak once VO leaves VB, making
       a dead zone that a slope taken at VB cannot see.
     - serious
     - T-switches with the middle node tied to VB while open. Leakage taken
       as the largest slope of three start points.
     - ``leakage`` (three start points), ``deadzone`` (one count each way
       at +5 pA and -5 pA, 70 C) and ``switch`` (open-switch leakage)
   * - R3
     - Both comparators high at start-up with a late bias lock the loop when
       the phase is the XOR of two toggles.
     - serious
     - One phase flip-flop, CPH priority, level-sensitive re-trigger after the
       blanking, power-on blanking.
     - ``flip_control`` (both high for 1 us) and ``startup`` (bias 5 us late)
   * - R4
     - The toggles have no reset, so a toggle high at the release of reset
       is counted as a flip in the first word.
     - serious
     - Edge registers load the synchronised toggles and nothing is counted
       for three cycles. ``word_settled`` low for two frames.
     - Icarus case ``reset_toggle_tb`` in ``make test``
   * - R5
     - OTA recovery after a flip may outlast the shortest blanking, so an
       overshoot could fire the far comparator.
     - serious
     - Blanking 450 to 900 ns, OTA slew of 3 V/us and recovery within 1 us.
     - ``recovery`` (far-side margin when the blanking ends and recovery
       time, +-50 nA and +-5 uA, every corner) and ``flip_control``
       (``blank_ns``)
   * - R6
     - A zero-input current of a few fA gives equal words and an infinite
       dynamic range.
     - serious
     - The model bench sweeps the zero-input current from zero to one count
       a word and reports the lowest figure. A sweep in which no word
       differs fails, and no single-flip bound is printed.
     - ``model`` (``dr_db`` at every corner) and the model's tests
   * - R7
     - With VDDA at 0 V the junctions clamp both plates, so a capacitor
       charged to a supply cannot be held before the supplies rise.
     - minor
     - The start-up deck brings the supplies up and then releases the output
       from either rail.
     - ``startup`` (prints the voltage across C at 10 ns and at the first
       flip)
   * - R8
     - A mean of f/I reads a smaller deviation than a least-squares gain
       through zero on this compression shape.
     - minor
     - The row uses the least-squares gain through zero.
     - ``linearity`` prints both deviations
   * - R9
     - At the slow corner the dynamic range has 0.1 dB of margin.
     - margin
     - None within a 0.5 pF range and 100 ms words.
     - ``model`` (``dr_db``, and ``packet_lo_growth_pct`` held at slow)

2. Second review of the plan
============================

Four further cases were found by reading the plan and the specification. The
table gives each, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A slow threshold crossing (CPH rising at 0.25 V/us) lets the trigger
       gate and the steering gate read CPH differently, so an up flip is
       counted down. Runt pulses can toggle the phase without a count.
     - serious
     - Each comparator output is captured by one regenerative stage in the
       flip control, and the trigger, phase toggle, count toggle and
       blanking all derive from that one decision. An arbiter lets exactly
       one direction win when CPH and CPL rise together.
     - ``flip_control`` (``slow_edge_errors`` and the race cases at 0, 50
       and 200 ps of skew, both orders, every corner)
   * - S2
     - Comparator offsets of 17 mV let a high-range flip at 50 nA land close
       enough to the far threshold that the loop flips back and the word
       stays near zero.
     - serious
     - Comparator offset budgeted at 10 mV each (systematic and 3 sigma).
     - ``comparator`` (trip points, and offset at mean and 3 sigma of 30
       samples) and ``margin50`` (ten mismatch samples at +50 nA and
       -50 nA, one flip the right way and the far-side margin against the
       ladder taps)
   * - S3
     - The dynamic range row can pass with a model that hardly flips,
       whatever the packet size.
     - serious
     - The model bench sweeps its zero-input current from zero to one count a
       word at each corner and reports the lowest figure.
     - ``model`` (``dr_db``), and the model's tests at half a count a word
   * - S4
     - No planned run puts the assembled extracted core into the linearity
       and ratio benches, so wiring between bank and switch is never seen.
     - serious
     - The core is drawn and extracted as one assembled block, heron_core,
       and every bench that includes heron_afe loads that netlist.
     - ``linearity``, ``ratio`` and ``ratio_mismatch`` on the extracted
       core, and the DRC, LVS and extraction of ``heron_core.toml``

3. Review of the revised plan and of the first landing
=====================================================

The plan was revised after the first landing (flip control from cells with
an arbiter, a simulation budget, the swept zero-input current of the model,
one drawn cell heron_core). The revision and the landing were reviewed by
reading the specification, the limits, the plan, the tool notes and the
project, and by working cases by hand. The table gives each finding with the
run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With heron_core listed in place of its blocks, the offset, noise and
       block benches lose the definitions of the OTA, the switch and the bank.
     - serious
     - heron_afe instantiates heron_core, which is listed with its layout
       beside the three leaf schematics. Probes into the core use its flat
       names.
     - every bench of ``signoff run``, with the core extracted
   * - V2
     - A doubled low unit patched in the schematic alone stops the run at LVS
       or leaves the extracted ratio at 20, so nothing is caught.
     - serious
     - The fault patches the bank schematic and the layout script together.
     - faults ``doubled_low_unit`` (reruns ``ratio``) and
       ``doubled_low_unit_model`` (reruns ``model``, whose dynamic range
       falls by about 6 dB)
   * - V3
     - At 2,000 time steps a flip the locked convert rows alone cost about
       90 core-minutes.
     - serious
     - Flips made cheaper at their cause, runs positioned near a threshold,
       one current for each range in the ratio, and the step free to grow
       along the ramps.
     - the table of runs, flips, time points and core-minutes that
       ``tools/simtime.py`` prints at the end of ``.ci/run``
   * - V4
     - At four times full scale a flip fires at the end of the blanking with
       more than one packet, so charge is lost from the count.
     - serious
     - No flip is lost up to twice full scale. Above it the words under-read
       while it lasts, and the converter returns without a reset.
     - ``overrange`` (twice and four times full scale, words after the
       return) and ``range_change`` (low quad floating for 10 us)
   * - V5
     - The dynamic range keeps only 0.2 dB at the slow corner, and 2% more
       low-range packet fails it.
     - serious
     - The low-range plate wiring is kept short in the drawn core.
     - extraction of ``heron_core``, and the project's row
       ``packet_lo_growth`` (``model``, at slow)
   * - L1
     - The start-up figure accepts any periodic train, so a comparator stuck
       high passes as settled.
     - serious
     - The settled rate is held to iin / (C x 1 V) within 5%.
     - ``startup``, and the stuck-train cases of the extractor tests
   * - L2
     - The convert row passes a gain error of 10% at 4 uA.
     - serious
     - Every word is held to the toggle edges of its frame, the sum of the
       settled words to the charge, and the flip rate to iin / (C x 1 V).
     - ``convert`` (rows ``convert_edges``, ``convert_sum``,
       ``convert_gain``)
   * - L3
     - The far-side margin against fixed edges of 0.5 V cannot see the VB
       kick or a comparator's offset.
     - serious
     - The margin is taken against V(VR+) - V(VB) and V(VR-) - V(VB) when the
       blanking ends. The kick is measured and the failure note corrected.
     - ``recovery`` (prints the kick) and ``margin50``
   * - L4
     - The whole sign-off took about 420 core-minutes and could not finish
       on a 2-core machine.
     - serious
     - As V3.
     - as V3


4. Review of revision 3, the loop delay taken out
=================================================

Revision 3 of the plan takes the fixed loop delay out of the comparators
and the flip path and puts an advance input on each comparator. It was reviewed
by reading and by hand calculation against the measured delays of the
first cut, and the table gives each finding with the run that now covers
it. M1 is the finding of the review of the landing that the revision
answers. The comparators of revision 3 were built and measured (commit
aeb7a68, heron-current failures, section 3.7) but are not in the
converter, because their flips could not be simulated at every corner
within the time of a sign-off. T1, T2 and T3 are therefore unmet in the
converter, T6 and M1 are unmet while the simulation budget is, and the
rows that cover them stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - An advance capacitor on the first-stage load node adds its own
       capacitance there and cancels its advance, a net lag at slow.
     - serious
     - The advance MIM drives the source of a common-gate device whose drain
       feeds the load node, with an advance of 3 to 7 ns. Built in commit
       aeb7a68, not in the converter.
     - rows ``residual_lag_hi`` and ``residual_lag_lo`` (``flip_path``,
       every corner), unmet
   * - T2
     - Moving the advance plate at the end of the blanking pulls the load node
       and fires the far comparator at every blanking end.
     - serious
     - The plate never moves. The advance input stays on the load node through the
       blanking, and the arbiter ignores the comparators while blanked.
       Built in commit aeb7a68; the converter's first-cut comparators have
       no advance input, and the far-side rows hold for them.
     - rows ``far_margin_mismatch`` and ``far_load`` (``recovery`` at
       +5 uA and -5 uA, 10 mismatch samples), ``margin50``
   * - T3
     - The delay table did not add up to the loop budget.
     - minor
     - The residual fixed lag of a flip, comparator and flip control, is
       at most 7 ns.
     - rows ``residual_lag_hi`` and ``residual_lag_lo``, unmet
   * - T4
     - A reversal of the input inside one blanking moves 1.49 packets for
       one count.
     - minor
     - The loss is measured and stated in the datasheet.
     - row ``reversal_loss`` (``reversal``, every corner)
   * - T5
     - The non-overlap of the gate drive is 0.93 ns with the drawn
       gate-line loads.
     - minor
     - The make device of each driver is slowed by a long transistor, so
       only the make is delayed.
     - rows ``nonoverlap_least`` and ``nonoverlap_most``
       (``flip_control`` with the extracted gate-line loads, every corner)
   * - T6
     - Removing the two named clusters of time points still leaves about
       650 points a flip.
     - minor
     - The flip path loses stages, and a flip is budgeted at 450 points.
     - the simulation-time table of ``.ci/run``, unmet
   * - M1
     - The converter stops with a time step too small at the comparators'
       comparison node and at the blanking timer, and a flip costs about
       1,750 points.
     - serious
     - The timer trips through a differential pair, and its expiry
       switches with real capacitance (heron-current failures, section
       1.23). The comparison node of revision 3 (bounded gain and real
       capacitance) is in commit aeb7a68, not in the converter.
     - ``flip_path`` at reltol 1e-3 (heron-current failures, section 1.16)
       and the simulation-time table, unmet
