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
     - The model bench records 100 words with seeded noise and prints a
       single-flip bound where fewer than two words differ.
     - model bench, not built yet (listed in ``signoff/pending``)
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
     - model bench, not built yet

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
       blanking all derive from that one decision. Two trigger latches can
       still both set if CPL and CPH rise within about 100 ps (listed).
     - ``flip_control`` (``slow_edge_errors``)
   * - S2
     - Comparator offsets of 17 mV let a high-range flip at 50 nA land close
       enough to the far threshold that the loop flips back and the word
       stays near zero.
     - serious
     - Comparator offset budgeted at 10 mV each (systematic and 3 sigma).
     - ``comparator`` (trip points and sampled spread). High-range mismatch
       samples at +50 nA and -50 nA are not built yet (listed)
   * - S3
     - The dynamic range row can pass with a model that hardly flips,
       whatever the packet size.
     - serious
     - The model bench sweeps its zero-input current from zero to one count a
       word at each corner and reports the lowest figure.
     - model bench, not built yet (the rule is in its pending row)
   * - S4
     - No planned run puts the assembled extracted core into the linearity
       and ratio benches, so wiring between bank and switch is never seen.
     - serious
     - The core is to be drawn and extracted as one assembled block, and the
       linearity and ratio benches load that netlist.
     - not built yet (listed with the drawn core)
