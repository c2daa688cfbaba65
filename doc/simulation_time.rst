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
and rejected) and time, from the CI run on a clean clone of 61fe51e on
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
     - 13.6
   * - ``convert``
     - 6
     - 196
     - 344606
     - 1758
     - 115.6
   * - ``deadzone``
     - 3
     - 6
     - 21241
     - 3540
     - 12.4
   * - ``flip_control``
     - 3
     - -
     - -
     - -
     - 7.8
   * - ``leakage``
     - 6
     - -
     - -
     - -
     - 9.0
   * - ``linearity``
     - 3
     - 63
     - 108161
     - 1717
     - 48.9
   * - ``margin50``
     - 10
     - 20
     - -
     - -
     - 12.9
   * - ``noise``
     - 2
     - -
     - -
     - -
     - 0.2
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
     - 0.5
   * - ``overrange``
     - 2
     - 58
     - 87895
     - 1515
     - 30.0
   * - ``power``
     - 1
     - -
     - 3043
     - -
     - 7.7
   * - ``range_change``
     - 1
     - 12
     - 22185
     - 1849
     - 7.4
   * - ``ratio``
     - 13
     - 85
     - 124237
     - 1462
     - 54.0
   * - ``recovery``
     - 3
     - -
     - -
     - -
     - 7.3
   * - ``stability``
     - 6
     - -
     - -
     - -
     - 0.5
   * - ``startup``
     - 3
     - 136
     - -
     - -
     - 64.1
   * - Total
     -
     -
     -
     -
     - 392.1

The whole of ``.ci/run`` took 64 minutes on 8 cores. The total is 392 core-minutes against the budget of
150, so on a 2-core machine the run would take over three hours. The
faults and the drawn core's configuration add about 4 minutes. The converter
benches take 90% of it, and their flips cost 1,460 to 1,850 time points each
against the 250 of the plan. The budget stays open, and the next step is the
flip itself (section 3). A later revision lengthened the two rail records of
the start-up bench from 30 us to 36 us, which adds about 9 core-minutes.

3. Where a flip's time goes
===========================

A flip costs about 1,800 time points at tt with gear, reltol 1e-4 and KLU
(a 16 us run at 4 uA with six flips took 10,729). About 530 fall in the
first 5 ns after a comparator trips, about 480 between 10 ns and 1 us, and
about 390 on the ramp. The count was the same with the flat flip control of
the first landing and with the flip control from cells, so the flip control
does not set it at these tolerances.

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
   * - trtol 20, itl4 30, maximum step 100 ns
     - Less than 3% fewer time points
   * - trap in place of gear
     - 20% fewer time points, rate within 0.01%; not adopted yet
   * - reltol 1e-3 or chgtol 1e-13
     - The run stops with a time step too small at the first trip of the
       upper comparator, and with capacitors on its internal nodes at the
       end of the blanking
