.. ==========================================================================
..  simulation_time.rst -- ngspice time of a sign-off run, bench by bench
.. ==========================================================================

==============================
heron-current simulation time
==============================

1. Budget
=========

A sign-off run of heron-current is budgeted at 150 core-minutes of ngspice,
so that CI can finish within its 120 minutes on a machine with two cores.
Almost all of that time goes into converter runs, and a converter run costs
its flips times the cost of a flip, plus the ramps between flips. The plan
prices a flip at 250 time steps.

2. Measured
===========

The following table gives each bench's runs, flips, time points (accepted
and rejected) and time, from the CI run on a clean clone of 13ad0a2 on
8 cores, as ``tools/simtime.py`` printed it at the end of ``.ci/run``. A
run's time is the span from its deck's write to its log's last write, which
for a one-thread run on a loaded machine is an upper bound of its CPU time.
A dash stands where a bench's decks print no time points (they have no
transient, or print no rusage) or count no flips.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 14 16 14

   * - Bench
     - Runs
     - Flips
     - Time points
     - Points a flip
     - Core-minutes
   * - ``comparator``
     - 33
     - -
     - -
     - -
     - 7.3
   * - ``convert``
     - 6
     - 196
     - 308,789
     - 1,575
     - 105.7
   * - ``deadzone``
     - 3
     - 6
     - 21,693
     - 3,616
     - 26.0
   * - ``flip_control``
     - 3
     - -
     - -
     - -
     - 15.0
   * - ``flip_path``
     - 3
     - -
     - -
     - -
     - 9.3
   * - ``flow``
     - 1
     - -
     - -
     - -
     - 8.8
   * - ``leakage``
     - 6
     - -
     - -
     - -
     - 15.2
   * - ``linearity``
     - 3
     - 72
     - 110,498
     - 1,535
     - 38.5
   * - ``logic``
     - 1
     - -
     - -
     - -
     - 0.0
   * - ``margin50``
     - 10
     - 20
     - -
     - -
     - 19.3
   * - ``model``
     - 3
     - -
     - -
     - -
     - 42.9
   * - ``noise``
     - 2
     - -
     - -
     - -
     - 0.1
   * - ``offset``
     - 30
     - -
     - -
     - -
     - 0.3
   * - ``ota_ac``
     - 3
     - -
     - -
     - -
     - 0.8
   * - ``overrange``
     - 2
     - 57
     - 76,119
     - 1,335
     - 34.1
   * - ``power``
     - 1
     - -
     - 2,943
     - -
     - 7.4
   * - ``range_change``
     - 1
     - 13
     - 20,701
     - 1,592
     - 11.0
   * - ``ratio``
     - 13
     - 77
     - 108,041
     - 1,403
     - 39.3
   * - ``recovery``
     - 13
     - -
     - -
     - -
     - 40.3
   * - ``reset``
     - 1
     - -
     - -
     - -
     - 0.0
   * - ``reversal``
     - 3
     - -
     - 11,705
     - -
     - 5.8
   * - ``stability``
     - 6
     - -
     - -
     - -
     - 0.4
   * - ``startup``
     - 3
     - 142
     - -
     - -
     - 84.4
   * - Total
     -
     -
     -
     -
     - 512.1

The rows of the sign-off took 76 minutes of ``.ci/run`` on 8 cores, and the
table came to 512 core-minutes against the budget of 150, so on a 2-core machine
the run would take over four hours. The converter benches (convert,
start-up, linearity, ratio, over-range, range change, dead zone and
recovery) take about 380 of them, and the flips of the convert,
linearity, ratio, over-range and range-change runs cost 1,340 to 1,590
time points each against the plan's 450. The six convert runs took 15 to
23 minutes each, the start-up runs 26 to 31, the linearity runs 12 to 13
and the model bench 14 to 15 a corner. The same tree, less the timer's
two capacitors and the split of the model's rate runs, came to 379
core-minutes in the sign-off run of 578317f on the same machine, with
290,962 time points in the convert runs against 308,789 here. The spans
are wall times of one-thread runs, and the rest of the difference was not
split between the circuit and the machine's load. The faults, which the
table leaves out, run after the rows, and their time is not recorded here. The budget stays
open after four attempts (heron-current failures, sections 3.4 to 3.6 and
3.8).

Earlier runs: the CI run of b9c60a2 came to 403 core-minutes in 66
minutes, with flips of 1,460 to 1,850 time points. With the merged core
and trapezoidal integration of section 3, the benches that finished in the
sign-off run of 7caef20 spent 204 core-minutes, but converter runs stopped
at the slow corner, and both changes were reverted. The CI run of 292c6b1
added the model bench, the logic bench, the reset test and the flow, and
came to 451 core-minutes in 85 minutes.

3. Where a flip's time goes
===========================

A flip costs about 1,800 time points at tt with gear, reltol 1e-4 and KLU
(a 16 us run at 4 uA with six flips took 10,729). About 530 fall in the
first 5 ns after a comparator trips, about 480 between 10 ns and 1 us, and
about 390 on the ramp. The count was the same with the flat flip control of
the first landing and with the flip control from cells.

A 6 us convert run at tt with every node saved shows where the first
4 ns go. The steps there are 3 to 20 ps long, and the nodes that bend most
at each step are those of the flip control (the Schmitt trigger on CPH,
the arbiter, the toggle flip-flops, the gate drivers and the timer's
Schmitt trigger), one after another, followed by the switch gates. The
timer's discharge takes 8 ns and its inverters and Schmitt trigger switch
slowly, and the end of the blanking, where the timer ramps through the
same inverters, takes about 250 time points.

The convert, over-range and range-change decks hold XSPICE A devices, and
ngspice then sets trtol to 1 whatever the deck asks for. The decks without
logic reach the same step control through chgtol 1e-15 at trtol 7. In
both, looser settings pass short runs and stop whole benches with a time
step too small, at the upper comparator's trip or at the end of the
blanking, where a node of high gain (the comparator's output stage, the
timer's inverters) is driven slowly.

The following changes were made or tried, each checked against the flip
count and rate of a known run. The failure notes give each in full.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Effect
   * - Clock and reset drive the logic's bridge without a capacitor
     - 5,317 to 4,265 time points in a 9 us run, same flip times
   * - Runs positioned near a threshold by a current, then timed over
       three flips
     - The 15 us start-up burst of every run and the ramp from the window
       centre are gone
   * - One current in each range for the ratio, at the same flip rate
     - Two runs for each sample in place of four
   * - Maximum step a hundredth of a period, at most 200 ns (100 us in the
       dead-zone runs)
     - Dead-zone run from about 7 to 2.6 minutes; a larger step raises the
       simulator's least step above what a flip needs
   * - Macro and logic gates in two decks for the power row
     - The gates are no longer solved at every step of a flip
   * - trtol 20, itl4 30, maximum step 100 ns, on the convert deck
     - Less than 3% fewer time points; XSPICE held trtol at 1 there
   * - reltol 1e-3 or chgtol 1e-13
     - The run stops with a time step too small at the first trip of the
       upper comparator, and with capacitors on its internal nodes at the
       end of the blanking
   * - xtrtol 7 on the convert deck
     - The run stops at the first trip of the upper comparator
   * - reltol 1e-3 and chgtol 1e-16, or trap, on whole benches at tt
     - ratio, startup, linearity and convert or deadzone stop with a time
       step too small
   * - Parallel fingers of the extracted core merged, 231 transistors
       to 56
     - 30% less time a time point, flip times within 15 ps at tt; the
       linearity run stops at slow and a leakage run at slow does not end
       within 30 minutes; reverted
   * - trap in the three co-simulation decks
     - Same words at tt in 23% fewer time points; both convert runs stop
       at slow; reverted
   * - Comparator bench with a 0.5 ns maximum step in place of 0.1 ns
     - A fifth of the time points, delays within 0.05 ns and trips within
       5 uV at tt; kept

4. Revision 3
=============

Revision 3 of the plan removes the two clusters of time points at their
cause. The flip control now takes CPH and CPL straight into the latches
of its arbiter, with no Schmitt trigger, and its timer trips through a
differential pair against a switched reference, so no inverter sees the
slow ramp. In the flip-control bench at reltol 1e-4 a whole up flip, from
1 ns before CPH to 100 ns after the rearm, took 668, 682 and 644 time
points at tt, slow and fast, against 903, 911 and 883 with the cells of
the first cut, and the first 100 ns took 452 against 623 at tt. At
reltol 1e-3 and chgtol 1e-14 the fast cases of that bench still stop
where the timer arms with a comparator already high (``time = 8.09553e-06
... trouble with node "xfc.xarbiter.up_n"``), as they did with the old
cells at a plain rearm, so the converter decks keep reltol 1e-4.

In the converter the timer's expiry still stopped two runs of the sign-off
run of 578317f, the power deck at tt and the dead-zone run at fast and
70 C, where the level shift closes its keeper and hysteresis loops through
a node of a few fF (heron-current failures, section 1.23). With 80 fF on
that node and on the reference tap both runs go through, and the power
deck took 1,592 time points for its 3.7 us.

The comparators of revision 3 (heron-current failures, section 3.7) met
their delay, lag and advance budgets but cost more time points, not fewer.
Their flips needed chgtol 1e-16 to run at all at slow and in the mismatch
samples, and then took 2,000 to 3,000 points, so they were not kept.

At reltol 1e-3, or at chgtol 1e-14 and looser, every flip path tried here
stopped (heron-current failures, section 1.16), with the first-cut or the
new comparators, with the old or the new flip control, and with ideal
comparator outputs. The stop comes where an edge starts inside one long
step, because the truncation error control does not see nodes of a few fF
at those tolerances, and ngspice then fails at every shorter step too. A
0.2 ns maximum step avoids it but would cost far more than the looser
tolerances save. Trapezoidal integration and merged transistor fingers
were not tried again, because the flips that they were meant to make
cheaper did not converge at the looser settings.
