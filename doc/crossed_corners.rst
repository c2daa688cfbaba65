.. ==========================================================================
..  crossed_corners.rst -- block benches at crossed corners
.. ==========================================================================

=============================
heron-current crossed corners
=============================

1. Corners
==========

The locked corners move process, supply, temperature and the passive devices
together. The slow corner pairs ss transistors with 3.0 V, 0 C and the wcs
resistor and capacitor sections, and the fast corner pairs ff transistors
with 3.6 V, 70 C and the bcs sections. The specification's ranges (analog
supply 3.0 to 3.6 V, logic supply 1.08 to 1.32 V, 0 to 70 C) also allow
corners in which these move against each other. Each block's shortest bench
was run once at each such crossing, outside CI.

The crossings are [[corner]] entries added to a development copy of the
sign-off configuration, ``signoff/dev_crossed.toml``, which is
``signoff/heron.toml`` with the corners of the following table appended. The
locked corners are unchanged, and the copy is not kept in the repository.
The transistor crossings keep typical resistors and capacitors, and the
passive crossings keep the supply and temperature of their transistor
corner. The sf and fs crossings are taken at 3.0 V, where the comparator
input pairs and the OTA have the least headroom.

.. list-table::
   :header-rows: 1
   :widths: 24 12 8 8 12 12 12 12

   * - Crossing
     - Transistors
     - VDDA
     - VDDD
     - Temperature
     - Resistors
     - Capacitors
     - mim_scale
   * - ss_3v6_70c
     - ss
     - 3.6 V
     - 1.08 V
     - 70 C
     - typical
     - typical
     - 1.0
   * - ff_3v0_0c
     - ff
     - 3.0 V
     - 1.32 V
     - 0 C
     - typical
     - typical
     - 1.0
   * - sf_3v0_0c
     - sf
     - 3.0 V
     - 1.08 V
     - 0 C
     - typical
     - typical
     - 1.0
   * - sf_3v0_70c
     - sf
     - 3.0 V
     - 1.08 V
     - 70 C
     - typical
     - typical
     - 1.0
   * - fs_3v0_0c
     - fs
     - 3.0 V
     - 1.08 V
     - 0 C
     - typical
     - typical
     - 1.0
   * - fs_3v0_70c
     - fs
     - 3.0 V
     - 1.08 V
     - 70 C
     - typical
     - typical
     - 1.0
   * - ss_bcs
     - ss
     - 3.0 V
     - 1.08 V
     - 0 C
     - bcs
     - bcs
     - 0.9
   * - ff_wcs
     - ff
     - 3.6 V
     - 1.32 V
     - 70 C
     - wcs
     - wcs
     - 1.1
   * - tt_res_wcs_cap_bcs
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - wcs
     - bcs
     - 0.9
   * - tt_res_bcs_cap_wcs
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - bcs
     - wcs
     - 1.1

2. Benches and budgets
======================

Each figure is judged against the plan's budget for its block, which the
sign-off configuration holds as rows of the project's own. The following
table gives the bench of each block and the budgets it is held to.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Block
     - Bench
     - Budget
   * - OTA
     - ``ota_ac``
     - Slew at least 3 V/us, recovery to 2 mV of the landing within 1 us,
       overshoot below 20 mV, input noise below 5 uV/sqrt(Hz) at 1 Hz and
       below 40 nV/sqrt(Hz) white
   * - OTA in the loop
     - ``stability``
     - Phase margin at least 60 deg in each range and at the switch break,
       gain at least 80 dB, GBW at least 8 MHz
   * - Comparators
     - ``comparator``
     - Delay at most 5 ns at 0.5 mV/ns, trip point within 10 mV of the
       ladder threshold, release within the shortest blanking of 450 ns
   * - Hourglass switch and low-range plates
     - ``switch``
     - Leakage into IN at most 2.5 pA at 70 C, at most 10 fF on a low-range
       plate
   * - Down-shifter
     - ``down_shifter``
     - No budget; both edges must pass
   * - Flip control
     - ``flip_control``
     - Trigger to gate drive at most 2 ns, non-overlap 1 to 2 ns, blanking
       450 to 900 ns

The ladder and the bias have no bench of their own and are part of the
``ota_ac`` and ``stability`` benches.

3. Results
==========

The figures come from the schematics with estimated wire loads, as netlisted
at revision 6a988e6 of the leaf schematics, except the flip control's, which
come from its revision 3 schematics as netlisted at c6b9e91 (the blanking
timer with real capacitance on its expiry). The following table gives each
crossing with its bench, its figures, the verdict against the budgets of
section 2 and the command that made it. Phase margin, gain and GBW are the
lower of the two ranges.

.. list-table::
   :header-rows: 1
   :widths: 14 10 44 10 22

   * - Crossing
     - Bench
     - Figures
     - Against budget
     - Command
   * - ss_3v6_70c
     - ota_ac
     - slew 6.50 V/us, recovery 307 ns, overshoot 2.4 mV, noise 3.11 uV/sqrt(Hz) at 1 Hz and 39.5 nV/sqrt(Hz) white
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml ota_ac --corner ss_3v6_70c --samples 0``
   * - ss_3v6_70c
     - stability
     - phase margin 75.3 deg, gain 92.6 dB, GBW 9.23 MHz
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml stability --corner ss_3v6_70c --samples 0``
   * - ss_3v6_70c
     - comparator
     - delay 24.5 ns upper and 34.4 ns lower, trip +0.43 mV and +0.30 mV, release 10.1 ns and 14.4 ns
     - fail (delay)
     - ``signoff sim -j 1 signoff/dev_crossed.toml comparator --corner ss_3v6_70c --samples 0``
   * - ss_3v6_70c
     - switch
     - on-resistance 215 Ohm high and 6.47 kOhm low, leakage into IN 0.153 pA at 70 C, low-quad plates 2.41 fF
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml switch --corner ss_3v6_70c --samples 0``
   * - ss_3v6_70c
     - down_shifter
     - rise 0.02 ns, fall 0.86 ns, static 0.03 nA
     - switches (no budget)
     - ``signoff sim -j 1 signoff/dev_crossed.toml down_shifter --corner ss_3v6_70c --samples 0``
   * - ss_3v6_70c
     - flip_control
     - blanking 678 ns, trigger to gate drive 1.78 ns, non-overlap 1.68 to 1.78 ns, every race case one flip, 17 rows met
     - pass
     - ``signoff sim -j 4 signoff/dev_crossed.toml flip_control --samples 0``, with the ten crossings after ``--corner``
   * - ff_3v0_0c
     - ota_ac
     - slew 6.62 V/us, recovery 302 ns, overshoot 2.7 mV, noise 2.51 uV/sqrt(Hz) at 1 Hz and 33.3 nV/sqrt(Hz) white
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml ota_ac --corner ff_3v0_0c --samples 0``
   * - ff_3v0_0c
     - stability
     - phase margin 76.3 deg, gain 92.8 dB, GBW 11.38 MHz
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml stability --corner ff_3v0_0c --samples 0``
   * - ff_3v0_0c
     - comparator
     - delay 23.3 ns upper and 35.2 ns lower, trip +0.27 mV and +0.08 mV, release 10.2 ns and 14.2 ns
     - fail (delay)
     - ``signoff sim -j 1 signoff/dev_crossed.toml comparator --corner ff_3v0_0c --samples 0``
   * - ff_3v0_0c
     - switch
     - on-resistance 234 Ohm high and 6.74 kOhm low, leakage into IN 0.146 pA at 70 C, low-quad plates 2.29 fF
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml switch --corner ff_3v0_0c --samples 0``
   * - ff_3v0_0c
     - down_shifter
     - rise -0.04 ns, fall 0.56 ns, static 0.23 nA
     - switches (no budget)
     - ``signoff sim -j 1 signoff/dev_crossed.toml down_shifter --corner ff_3v0_0c --samples 0``
   * - ff_3v0_0c
     - flip_control
     - blanking 618 ns, trigger to gate drive 1.42 ns, non-overlap 1.28 to 1.45 ns, every race case one flip, 17 rows met
     - pass
     - ``signoff sim -j 4 signoff/dev_crossed.toml flip_control --samples 0``, with the ten crossings after ``--corner``
   * - sf_3v0_0c
     - ota_ac
     - slew 6.62 V/us, recovery 300 ns, overshoot 2.7 mV, noise 2.56 uV/sqrt(Hz) at 1 Hz and 33.3 nV/sqrt(Hz) white
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml ota_ac --corner sf_3v0_0c --samples 0``
   * - sf_3v0_0c
     - stability
     - phase margin 75.6 deg, gain 93.6 dB, GBW 11.30 MHz
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml stability --corner sf_3v0_0c --samples 0``
   * - sf_3v0_0c
     - comparator
     - delay 23.5 ns upper and 36.5 ns lower, trip +0.29 mV and -0.02 mV, release 9.9 ns and 14.4 ns
     - fail (delay)
     - ``signoff sim -j 1 signoff/dev_crossed.toml comparator --corner sf_3v0_0c --samples 0``
   * - sf_3v0_0c
     - switch
     - on-resistance 307 Ohm high and 9.16 kOhm low, leakage into IN 0.150 pA at 70 C, low-quad plates 2.34 fF
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml switch --corner sf_3v0_0c --samples 0``
   * - sf_3v0_0c
     - down_shifter
     - rise 0.02 ns, fall 0.75 ns, static 0.04 nA
     - switches (no budget)
     - ``signoff sim -j 1 signoff/dev_crossed.toml down_shifter --corner sf_3v0_0c --samples 0``
   * - sf_3v0_0c
     - flip_control
     - blanking 637 ns, trigger to gate drive 1.61 ns, non-overlap 1.36 to 1.60 ns, every race case one flip, 17 rows met
     - pass
     - ``signoff sim -j 4 signoff/dev_crossed.toml flip_control --samples 0``, with the ten crossings after ``--corner``
   * - sf_3v0_70c
     - ota_ac
     - slew 6.48 V/us, recovery 313 ns, overshoot 2.6 mV, noise 2.96 uV/sqrt(Hz) at 1 Hz and 39.1 nV/sqrt(Hz) white
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml ota_ac --corner sf_3v0_70c --samples 0``
   * - sf_3v0_70c
     - stability
     - phase margin 74.1 deg, gain 92.4 dB, GBW 9.41 MHz
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml stability --corner sf_3v0_70c --samples 0``
   * - sf_3v0_70c
     - comparator
     - delay 23.9 ns upper and 34.5 ns lower, trip +0.35 mV and +0.16 mV, release 10.0 ns and 14.1 ns
     - fail (delay)
     - ``signoff sim -j 1 signoff/dev_crossed.toml comparator --corner sf_3v0_70c --samples 0``
   * - sf_3v0_70c
     - switch
     - on-resistance 339 Ohm high and 11.17 kOhm low, leakage into IN 0.150 pA at 70 C, low-quad plates 2.34 fF
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml switch --corner sf_3v0_70c --samples 0``
   * - sf_3v0_70c
     - down_shifter
     - rise 0.04 ns, fall 0.72 ns, static 0.80 nA
     - switches (no budget)
     - ``signoff sim -j 1 signoff/dev_crossed.toml down_shifter --corner sf_3v0_70c --samples 0``
   * - sf_3v0_70c
     - flip_control
     - blanking 663 ns, trigger to gate drive 1.87 ns, non-overlap 1.62 to 1.94 ns, every race case one flip, 17 rows met
     - pass
     - ``signoff sim -j 4 signoff/dev_crossed.toml flip_control --samples 0``, with the ten crossings after ``--corner``
   * - fs_3v0_0c
     - ota_ac
     - slew 6.63 V/us, recovery 296 ns, overshoot 2.5 mV, noise 2.64 uV/sqrt(Hz) at 1 Hz and 33.5 nV/sqrt(Hz) white
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml ota_ac --corner fs_3v0_0c --samples 0``
   * - fs_3v0_0c
     - stability
     - phase margin 76.3 deg, gain 93.0 dB, GBW 11.12 MHz
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml stability --corner fs_3v0_0c --samples 0``
   * - fs_3v0_0c
     - comparator
     - delay 23.6 ns upper and 35.4 ns lower, trip +0.22 mV and +0.07 mV, release 10.0 ns and 14.2 ns
     - fail (delay)
     - ``signoff sim -j 1 signoff/dev_crossed.toml comparator --corner fs_3v0_0c --samples 0``
   * - fs_3v0_0c
     - switch
     - on-resistance 286 Ohm high and 8.22 kOhm low, leakage into IN 0.147 pA at 70 C, low-quad plates 2.34 fF
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml switch --corner fs_3v0_0c --samples 0``
   * - fs_3v0_0c
     - down_shifter
     - rise 0.01 ns, fall 0.80 ns, static 0.01 nA
     - switches (no budget)
     - ``signoff sim -j 1 signoff/dev_crossed.toml down_shifter --corner fs_3v0_0c --samples 0``
   * - fs_3v0_0c
     - flip_control
     - blanking 627 ns, trigger to gate drive 1.58 ns, non-overlap 1.57 to 1.60 ns, every race case one flip, 17 rows met
     - pass
     - ``signoff sim -j 4 signoff/dev_crossed.toml flip_control --samples 0``, with the ten crossings after ``--corner``
   * - fs_3v0_70c
     - ota_ac
     - slew 6.49 V/us, recovery 309 ns, overshoot 2.4 mV, noise 3.04 uV/sqrt(Hz) at 1 Hz and 39.4 nV/sqrt(Hz) white
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml ota_ac --corner fs_3v0_70c --samples 0``
   * - fs_3v0_70c
     - stability
     - phase margin 74.7 deg, gain 91.7 dB, GBW 9.27 MHz
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml stability --corner fs_3v0_70c --samples 0``
   * - fs_3v0_70c
     - comparator
     - delay 24.0 ns upper and 33.4 ns lower, trip +0.27 mV and +0.30 mV, release 10.1 ns and 14.0 ns
     - fail (delay)
     - ``signoff sim -j 1 signoff/dev_crossed.toml comparator --corner fs_3v0_70c --samples 0``
   * - fs_3v0_70c
     - switch
     - on-resistance 322 Ohm high and 10.36 kOhm low, leakage into IN 0.147 pA at 70 C, low-quad plates 2.34 fF
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml switch --corner fs_3v0_70c --samples 0``
   * - fs_3v0_70c
     - down_shifter
     - rise 0.03 ns, fall 0.76 ns, static 0.19 nA
     - switches (no budget)
     - ``signoff sim -j 1 signoff/dev_crossed.toml down_shifter --corner fs_3v0_70c --samples 0``
   * - fs_3v0_70c
     - flip_control
     - blanking 653 ns, trigger to gate drive 1.84 ns, non-overlap 1.85 to 1.94 ns, every race case one flip, 17 rows met
     - pass
     - ``signoff sim -j 4 signoff/dev_crossed.toml flip_control --samples 0``, with the ten crossings after ``--corner``
   * - ss_bcs
     - ota_ac
     - slew 7.26 V/us, recovery 330 ns, overshoot 5.3 mV, noise 2.70 uV/sqrt(Hz) at 1 Hz and 32.8 nV/sqrt(Hz) white
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml ota_ac --corner ss_bcs --samples 0``
   * - ss_bcs
     - stability
     - phase margin 72.1 deg, gain 93.8 dB, GBW 12.23 MHz
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml stability --corner ss_bcs --samples 0``
   * - ss_bcs
     - comparator
     - delay 23.3 ns upper and 35.8 ns lower, trip +0.26 mV and +0.00 mV, release 9.7 ns and 13.9 ns
     - fail (delay)
     - ``signoff sim -j 1 signoff/dev_crossed.toml comparator --corner ss_bcs --samples 0``
   * - ss_bcs
     - switch
     - on-resistance 389 Ohm high and 12.09 kOhm low, leakage into IN 0.153 pA at 70 C, low-quad plates 2.41 fF
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml switch --corner ss_bcs --samples 0``
   * - ss_bcs
     - down_shifter
     - rise 0.06 ns, fall 0.90 ns, static 0.00 nA
     - switches (no budget)
     - ``signoff sim -j 1 signoff/dev_crossed.toml down_shifter --corner ss_bcs --samples 0``
   * - ss_bcs
     - flip_control
     - blanking 554 ns, trigger to gate drive 1.80 ns, non-overlap 1.70 to 1.79 ns, every race case one flip, 17 rows met
     - pass
     - ``signoff sim -j 4 signoff/dev_crossed.toml flip_control --samples 0``, with the ten crossings after ``--corner``
   * - ff_wcs
     - ota_ac
     - slew 6.00 V/us, recovery 207 ns, overshoot 1.6 mV, noise 2.89 uV/sqrt(Hz) at 1 Hz and 39.8 nV/sqrt(Hz) white
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml ota_ac --corner ff_wcs --samples 0``
   * - ff_wcs
     - stability
     - phase margin 78.9 deg, gain 91.5 dB, GBW 8.66 MHz
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml stability --corner ff_wcs --samples 0``
   * - ff_wcs
     - comparator
     - delay 24.4 ns upper and 34.5 ns lower, trip +0.43 mV and +0.37 mV, release 10.2 ns and 14.6 ns
     - fail (delay)
     - ``signoff sim -j 1 signoff/dev_crossed.toml comparator --corner ff_wcs --samples 0``
   * - ff_wcs
     - switch
     - on-resistance 161 Ohm high and 4.94 kOhm low, leakage into IN 0.146 pA at 70 C, low-quad plates 2.29 fF
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml switch --corner ff_wcs --samples 0``
   * - ff_wcs
     - down_shifter
     - rise -0.08 ns, fall 0.57 ns, static 2.66 nA
     - switches (no budget)
     - ``signoff sim -j 1 signoff/dev_crossed.toml down_shifter --corner ff_wcs --samples 0``
   * - ff_wcs
     - flip_control
     - blanking 750 ns, trigger to gate drive 1.43 ns, non-overlap 1.24 to 1.46 ns, every race case one flip, 17 rows met
     - pass
     - ``signoff sim -j 4 signoff/dev_crossed.toml flip_control --samples 0``, with the ten crossings after ``--corner``
   * - tt_res_wcs_cap_bcs
     - ota_ac
     - slew 7.35 V/us, recovery 341 ns, overshoot 3.5 mV, noise 2.76 uV/sqrt(Hz) at 1 Hz and 36.7 nV/sqrt(Hz) white
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml ota_ac --corner tt_res_wcs_cap_bcs --samples 0``
   * - tt_res_wcs_cap_bcs
     - stability
     - phase margin 75.9 deg, gain 92.9 dB, GBW 11.60 MHz
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml stability --corner tt_res_wcs_cap_bcs --samples 0``
   * - tt_res_wcs_cap_bcs
     - comparator
     - delay 24.2 ns upper and 35.9 ns lower, trip +0.31 mV and +0.12 mV, release 10.2 ns and 14.4 ns
     - fail (delay)
     - ``signoff sim -j 1 signoff/dev_crossed.toml comparator --corner tt_res_wcs_cap_bcs --samples 0``
   * - tt_res_wcs_cap_bcs
     - switch
     - on-resistance 212 Ohm high and 6.19 kOhm low, leakage into IN 0.148 pA at 70 C, low-quad plates 2.34 fF
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml switch --corner tt_res_wcs_cap_bcs --samples 0``
   * - tt_res_wcs_cap_bcs
     - down_shifter
     - rise -0.02 ns, fall 0.67 ns, static 0.06 nA
     - switches (no budget)
     - ``signoff sim -j 1 signoff/dev_crossed.toml down_shifter --corner tt_res_wcs_cap_bcs --samples 0``
   * - tt_res_wcs_cap_bcs
     - flip_control
     - blanking 623 ns, trigger to gate drive 1.54 ns, non-overlap 1.40 to 1.55 ns, every race case one flip, 17 rows met
     - pass
     - ``signoff sim -j 4 signoff/dev_crossed.toml flip_control --samples 0``, with the ten crossings after ``--corner``
   * - tt_res_bcs_cap_wcs
     - ota_ac
     - slew 5.94 V/us, recovery 190 ns, overshoot 2.0 mV, noise 2.76 uV/sqrt(Hz) at 1 Hz and 34.6 nV/sqrt(Hz) white
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml ota_ac --corner tt_res_bcs_cap_wcs --samples 0``
   * - tt_res_bcs_cap_wcs
     - stability
     - phase margin 75.9 deg, gain 92.9 dB, GBW 9.50 MHz
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml stability --corner tt_res_bcs_cap_wcs --samples 0``
   * - tt_res_bcs_cap_wcs
     - comparator
     - delay 23.3 ns upper and 33.8 ns lower, trip +0.35 mV and +0.19 mV, release 9.7 ns and 13.8 ns
     - fail (delay)
     - ``signoff sim -j 1 signoff/dev_crossed.toml comparator --corner tt_res_bcs_cap_wcs --samples 0``
   * - tt_res_bcs_cap_wcs
     - switch
     - on-resistance 212 Ohm high and 6.19 kOhm low, leakage into IN 0.148 pA at 70 C, low-quad plates 2.34 fF
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml switch --corner tt_res_bcs_cap_wcs --samples 0``
   * - tt_res_bcs_cap_wcs
     - down_shifter
     - rise -0.02 ns, fall 0.67 ns, static 0.06 nA
     - switches (no budget)
     - ``signoff sim -j 1 signoff/dev_crossed.toml down_shifter --corner tt_res_bcs_cap_wcs --samples 0``
   * - tt_res_bcs_cap_wcs
     - flip_control
     - blanking 660 ns, trigger to gate drive 1.56 ns, non-overlap 1.39 to 1.55 ns, every race case one flip, 17 rows met
     - pass
     - ``signoff sim -j 4 signoff/dev_crossed.toml flip_control --samples 0``, with the ten crossings after ``--corner``

The flip control was also run inside the converter with the ``recovery``
bench, one high-range flip at +50 nA, -50 nA, +5 uA and -5 uA, on the
earlier flat flip control. The following table
gives the blanking, the far-side margin against the ladder taps when the
blanking ends (at least 10 mV), the recovery onto the new ramp (at most
1 us) and the largest kick of VB during the blanking after an up and a down
flip.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 15 8 34

   * - Crossing
     - Blanking
     - Far-side margin
     - Recovery
     - VB kick, up and down
     - Against budget
     - Command
   * - ss_3v6_70c
     - 640 ns
     - 32.7 mV
     - 494 ns
     - +30.5 mV, -55.2 mV
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml recovery --corner ss_3v6_70c``
   * - ff_3v0_0c
     - 526 ns
     - 33.1 mV
     - 373 ns
     - +30.3 mV, -54.2 mV
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml recovery --corner ff_3v0_0c``
   * - sf_3v0_0c
     - 543 ns
     - 33.4 mV
     - 365 ns
     - +30.2 mV, -52.9 mV
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml recovery --corner sf_3v0_0c``
   * - sf_3v0_70c
     - 558 ns
     - 33.7 mV
     - 265 ns
     - +30.8 mV, -50.7 mV
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml recovery --corner sf_3v0_70c``
   * - fs_3v0_0c
     - 515 ns
     - 32.4 mV
     - 411 ns
     - +27.6 mV, -53.4 mV
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml recovery --corner fs_3v0_0c``
   * - fs_3v0_70c
     - 530 ns
     - 32.6 mV
     - 325 ns
     - +28.3 mV, -51.5 mV
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml recovery --corner fs_3v0_70c``
   * - ss_bcs
     - 484 ns
     - 31.5 mV
     - 494 ns
     - +30.3 mV, -56.4 mV
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml recovery --corner ss_bcs``
   * - ff_wcs
     - 691 ns
     - 32.9 mV
     - 410 ns
     - +29.5 mV, -53.9 mV
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml recovery --corner ff_wcs``
   * - tt_res_wcs_cap_bcs
     - 528 ns
     - 29.9 mV
     - 568 ns
     - +31.8 mV, -59.8 mV
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml recovery --corner tt_res_wcs_cap_bcs``
   * - tt_res_bcs_cap_wcs
     - 635 ns
     - 33.1 mV
     - 327 ns
     - +27.0 mV, -51.4 mV
     - pass
     - ``signoff sim -j 1 signoff/dev_crossed.toml recovery --corner tt_res_bcs_cap_wcs``

4. Findings
===========

No block stops working at a crossing. The comparator delay misses its budget
at every crossing, as it does at the locked corners. Every other figure is
within its budget.

- The comparator delay is 23.3 to 24.5 ns (upper) and 33.4 to 36.5 ns
  (lower) against 5 ns. This is the shortfall that keeps the linearity row
  unmet. The trip points stay within 0.5 mV of the ladder and the release
  within 14.6 ns.
- The flip control of revision 3 counts exactly one flip in each race case
  (0, 50 and 200 ps of skew, both orders) at every crossing, and meets
  every row of its bench. Its blanking runs from 554 ns (ss_bcs) to
  750 ns (ff_wcs), its trigger-to-gate delay from 1.42 ns to 1.87 ns, and
  its non-overlap from 1.24 ns to 1.94 ns, within the plan's 1 to 2 ns.
  These runs used ``signoff/dev_crossed.toml``, the configuration of
  c6b9e91 with the crossed corners appended. The flip control of the
  first cut, from cells, had a least non-overlap of 0.44 ns to 0.95 ns at
  the same crossings, and an earlier flat flip control stopped its bench
  with a time step too small at every corner.
- The far-side margin stays between 29.9 and 33.7 mV and the recovery
  within 568 ns. VB is kicked by up to +31.8 mV after an up flip and
  -59.8 mV after a down flip. When the blanking ends, both tap differences
  are again within 1.6 mV of 0.5 V.
- The OTA meets every budget. The white noise comes closest, with
  39.8 nV/sqrt(Hz) at ff_wcs and 39.5 nV/sqrt(Hz) at ss_3v6_70c against
  40 nV/sqrt(Hz). The lowest GBW is 8.66 MHz, at ff_wcs in the low range.
- The switch leaks 0.146 to 0.153 pA into IN at 70 C, and a low-range plate
  carries 2.29 to 2.41 fF.
- The down-shifter passes both edges within 0.9 ns at every crossing.
