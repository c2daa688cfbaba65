.. ==========================================================================
..  failures.rst -- design failures met on heron-current, with cause and fix
.. ==========================================================================

=====================
heron-current failures
=====================

Each entry gives what failed, its cause and the fix. Entries that are
attempts at a row still missed are numbered as attempts.

1. Blocks
=========

1.1 OTA overshoot after a flip
   With a 40 uA second stage, a charge-step emulation of a flip (``ota_ac``,
   tt) gave 110 mV of VO - V(IN) overshoot past the landing, enough to cross
   VR+. The output stage slewed slower than the first stage, so the first
   stage output railed and VO overshot while it came back. The second stage
   was raised to 80 uA, which brought the overshoot to 2.6 mV.

1.2 Bias mirror margin
   With 100 kOhm self-cascode resistors the mirror units sat 40 mV above
   saturation at the fast corner. 140 kOhm gives about 100 mV at every corner.

1.3 VB kick at a flip
   With 2 pF on the ladder taps, VB dipped about 100 mV at a flip and took
   410 ns to recover. With 5 pF on each tap the kick is +29 mV after an up
   flip and -54 mV after a down flip at tt, and +34.5 mV and -63 mV at fast
   (``recovery``, peak between the trigger and the end of the blanking). An
   earlier entry gave 2.6 mV here, which is the OTA overshoot of 1.1 and not
   the kick. VB is back within 1.6 mV of its tap voltage when the blanking
   ends, so the far-side margin is now taken against the ladder taps at that
   instant (31.7 mV at tt, 34.2 mV at slow, 30.1 mV at fast).

1.4 First comparators
   A single pair stage with small active loads gave 27 ns (upper) and 18 ns
   (lower) of delay and 11 mV of offset sigma in the lower one. The loads
   dominated the offset and the large input drains loaded the output node.
   Cascodes, rppd loads and two gain stages brought the offset to about
   8 mV at 3 sigma, but the delay stayed at 24 ns (upper) and 35 ns (lower)
   against 5 ns (``comparator``, tt, slow and fast). See section 3.

1.5 Trigger loop in the flip control
   The trigger was first gated by a blanking signal that included the
   trigger latch. The three-gate loop could ring or leave the latch half set
   when the blanking ended with a comparator still high, and the simulator
   stopped with a time step too small. The triggers are now gated by the
   timer's armed signal alone.

1.6 Well leakage into IN
   With the PMOS wells of the switches on VDDA, reverse-biased junctions
   leaked about 7 pA into IN at 70 C (``switch``, tt). The wells of the
   IN-side devices, the IN-side ties and the low-quad plate-side PMOS now sit
   on VB, which gives 0.15 pA.

1.7 Count direction on a narrow pulse
   A shared direction latch, closed after the trigger, could count a narrow
   CPH pulse as down. This was found by reading the circuit and was not
   simulated. The flip control now has one trigger latch for each direction.

1.8 Gate-driver net named like its port
   The internal net ``on`` of the gate driver was the same node as its port
   ``ON``, because SPICE names ignore case. Both switch pairs stayed open and
   the first converter run went to the rail. The internal nets are now
   ``open`` and ``closed``.

1.9 Hold transistor in the middle of a stack
   With the grant-gated hold transistor in the middle of the arbiter's
   stack, the stack node floated during the supply ramp and the flip-control
   bench stopped. The grant transistor now sits at the rail.

1.10 Schmitt trigger on the timer capacitor
   A Schmitt trigger directly on the timer MIM stopped the converter with a
   time step too small at the end of a blanking, where a slowly ramping
   high-impedance node set off the snap. Two inverters, the first one long,
   now drive the trigger.

1.11 Wells of the low quad forward-biased
   The plate-side PMOS of the low quad had their wells on VB, so a plate on
   VOUT forward-biased them. With VOUT at 2.5 V (over-range) 67 uA flowed
   into VB at fast, 70 C (``switch``). Their wells are now on VDDA, which
   gives 0.28 nA. The reverse-biased junctions raise the leakage at fast,
   70 C from 0.14 pA to 0.75 pA and at fast, 27 C to 0.25 pA, and the
   low-range on-resistance from 6.2 to 7.1 kOhm at tt.

1.12 Wire loads refused by LVS
   The estimated wire loads in the OTA and bank schematics counted as ideal
   elements that cannot be drawn, and LVS of the core failed. They were
   removed, because the extraction now carries the wiring.

1.13 Ratio of the first extracted core
   The first extracted core gave a ratio of 19.05 at tt, because each low
   plate carried about 53 fF: the plate buses ran the full width of the
   switch side by side (14 fF from CLA to CLB). Each plate now has a short
   bus under its own two switch cells, and the two low tracks leave the low
   unit on opposite sides (CLA to CLB 1.9 fF in the bank). The plates carry
   28 fF and 29 fF, and the ratio is 19.76.

1.14 Faults of the first core layouts
   The dummy ring of the bank floated, which LVS cannot see because it
   drops shorted dummies, and an unnamed net in the extraction showed it.
   An inner dummy's plate tie shorted two ports in a channel that carried
   the low taps, and a Metal3 jog in the OTA shorted X to OUT. Each was
   redrawn. On the way the layout broke the latch-up tap distance, NWell
   enclosure of a tap in thick oxide, thick-oxide notch, via spacing,
   Metal2 area and TopMetal1 notch rules, which more taps, larger
   enclosures and merged shapes cleared.

1.15 Charge injected into the low range
   With the flip control from cells, each quad had the same gate driver,
   whose output stage (12 um and 16 um PMOS) is sized for the high quad.
   Its fast edges on the 1 um switches of the low quad raised the low-range
   rate, and the ratio read 20.29 at tt and 20.39 at fast on the extracted
   core (``ratio``), against 20.02 with the first flip control. The driver
   takes its output widths as parameters, and the low quad's drivers are
   2 um, which gives 20.05 at tt.

1.16 Comparison node of the comparators
   The stage deck ``flip_path`` (bias, ladder, both comparators, flip
   control and switch, VOUT forced through each threshold) with reltol
   1e-3, chgtol 1e-14 and KLU stopped 26 ns after the first upper crossing
   with the first-cut comparators::

      doAnalyses: TRAN:  Timestep too small; time = 1.42612e-06,
      timestep = 6.25e-21: trouble with node "ibias"

   and without KLU at the same time with ``trouble with node
   "xladder.top1"``. The comparison node DEC stood at 1.17 V, half-way
   through its swing. The comparators of revision 3 (section 3.7) first
   kept a comparison node of about 4 fF driven by about 2.5 uA, and the
   same deck stopped at the same place::

      doAnalyses: TRAN:  Timestep too small; time = 1.4525e-06,
      timestep = 6.25e-21: trouble with node "ibias"

   The stop also came with ideal comparator outputs. It did not come with
   0.2 ns maximum steps, and itl4 of 100 or trtol of 1 did not help. The
   step was still 5 ns when the comparison node began to rise, because at
   chgtol 1e-14 the truncation error control does not see nodes of a few
   fF, and once Newton failed on a step that held the whole edge it failed
   at every shorter step too. At the decks' own settings (reltol 1e-4,
   chgtol 1e-15) the stage deck runs with either set of comparators, and it
   now serves the residual-lag rows at those settings. The first-cut
   comparators are in the converter, see section 3.7.

1.17 Regenerative output stages of the revision 3 comparators
   In the comparators of section 3.7, a cross-coupled load with a loop
   gain above one latched far from the trip and gave 28 to 42 ns of delay,
   because the latched side creeps over tens of mV before it snaps. A switched 0.5 uA feedback at the
   lower comparator's comparison node snapped cleanly but stopped a
   mismatch sample at the snap (``Timestep too small; time = 1.09592e-06
   ... trouble with node "ibp"``). Both then used a diode-clamped stage
   with a cross-coupled pair at 0.5 to 0.8 of the diode, which does not
   latch.

1.18 Advance node of the revision 3 lower comparator
   With the common-gate PMOS of the advance input on its own source as bulk, its
   source fell to 0 V after the 1 V slew of a flip, and at 0.3 uA it took
   600 ns to recover, so the next crossing came early by up to 13 ns. The
   bulk went to VDDA and the branch to 0.5 uA, which recovers in about
   350 ns.

1.19 Offset of the revision 3 lower comparator
   In the lower comparator of section 3.7, input pairs of 40/0.5 um with
   8/0.5 um in the second stage gave 11.8 to 12.5 mV of trip offset at
   3 sigma against 10 mV, with the input pairs, the second stage and the
   third stage's NMOS loads as the largest terms. The pairs became
   56/0.7 um and the later stages were enlarged.

1.20 Blanking timer of the flip control
   Cross-coupled hysteresis loads in the timer's comparator stopped the
   timer bench at its trip (``time = 2.24204e-06 ... trouble with node
   "ibn"``), and a weak bias-detect node coupled into IBN and did the same
   (``time = 7.24528e-07``). The hysteresis now switches the reference tap,
   and the detect node was removed. A ramp into a low-threshold inverter
   drew 7.7 uA while armed, because the pair output reaches only about
   1.8 V, so the pair drives a 0.25 uA mirror load with a keeper.

1.21 Grants of the new arbiter
   With the arbiter's latches held by the armed signal alone, every race
   case flipped twice, because the grant ended before the latch was reset.
   Armed now falls only after the blanking latch has set. An edge-enable
   latch in front of the arbiter jumped to the wrong state within a 20 ns
   step at reltol 1e-3 and was removed.

1.22 Non-overlap with the drawn gate lines
   With NAND3 drivers and the extracted gate-line loads (55 to 100 fF a
   line) the least gap was 0.81 ns at fast. A 3/3 um device in the make
   path of each driver delays only the make, which gives 1.24 to 1.70 ns
   (``flip_control``, tt, slow and fast).

1.23 Expiry of the blanking timer at the converter level
   In the sign-off run of 578317f the power deck at tt stopped at the end
   of the first blanking after its first flip (``Timestep too small; time
   = 1.73684e-06, timestep = 1.25e-20: trouble with node "vdda"``), and the
   dead-zone run at fast and 70 C did the same after 5.4 ms. The timer
   bench had not stopped there. A run of the power deck that saved every
   node showed the last points at the timer's level shift: expired_n fell
   from 2.28 V to 2.03 V in one step, pulled by 0.25 uA against its 80 fF,
   into the inverter that drives expired, whose only capacitance was a few
   fF of gates. Expired closes two loops at once, the keeper of expired_n
   and the hysteresis device on the reference tap, which has only the
   rppd's own capacitance. Both nodes now carry an 80 fF MIM, so the two
   loops switch over about 5 ns, and the same deck ran to its end with
   1,592 time points.

2. Benches and tools
====================

2.1 Step control on small logic nodes
   With the default charge tolerance the step control missed edges on
   logic nodes of a few fF and runs stopped. The flip control decks set
   chgtol to 1e-15 C.

2.2 Leakage from gmin
   The default gmin put a false, history-dependent -2.5 pA on IN at the slow
   corner. The leakage decks set gmin to 1e-15 S.

2.3 Operating point of the whole converter
   The assembled macro gave no operating point, and ngspice printed NaN for
   every node. The plates of the deselected quad float by design and the
   device models give them no DC path, and the flip control has no stable
   DC point while a comparator is high. The converter decks now take the
   operating point from a known state (``start_state.inc``), with the
   deselected plates, the phase and both comparator outputs given initial
   values.

2.4 Clock edges counted twice in co-simulation
   The first convert run gave words of 5 for an expected 8, with frames of
   about 13.5 us instead of 20 us. The clock bridge had a band between
   0.5 V and 0.7 V in which its output was unknown, and Verilog counts both
   0 to X and X to 1 as rising edges. The bridge now has one threshold at
   0.6 V.

2.5 Results lost between runs of one deck
   In the leakage deck a slope computed after the first transient was gone
   after the second, because ngspice keeps vectors in the plot of the run
   that made them. Results that outlive a run are now declared before the
   first run, in the constant plot.

2.6 Swing after a start away from the centre
   Runs that took the operating point with VOUT held 0.45 V off the centre
   swung by up to 1.2 V on release and flipped several times, because the
   OTA is open at DC and its first stage sits at a rail in that operating
   point. Every converter run now starts at the centre, and the leakage,
   linearity and ratio decks ramp VOUT towards a threshold with a
   positioning current before the measured current is applied.

2.7 Time step collapse at slow crossings
   Runs at 50 nA to 500 nA stopped with a time step too small at a flip,
   where the Schmitt triggers of the flip control snap. The decks of the
   converter set chgtol to 1e-15 C.

2.8 Simulation time of the converter
   The first convert run did not finish in 15 minutes. The deck's print step
   of 2 ns also limited the largest time step to 2 ns. A maximum step of
   20 ns and the KLU solver brought a 5 us stretch from 69 s to about 40 s.
   Each flip still costs about 800 time steps.

2.9 Clock edges into a picosecond time constant
   In a 9 us converter run at 4 uA (tt), 1,910 of 5,317 time steps fell
   within 6 ns of a clock edge. The bench clock drove 20 fF through 50 Ohm,
   a 1 ps time constant at every edge, although it only feeds the bridge
   into the co-simulated logic. Without the capacitor the same run took
   4,265 steps with the same flip times. The clock and reset of the convert
   and over-range decks now drive the bridge alone.

2.10 Digital clock source in co-simulation
   A 4 MHz d_osc clock into the co-simulated logic saved the edges' steps
   altogether, but Icarus stopped with a time reversal twice in an 84 us run,
   because the clock events ran ahead of an analog step that was then
   rejected, and the Icarus shim cannot step back. The clock stays an analog
   source through the bridge.

2.11 Least time step tied to the maximum step
   The dead-zone deck with a 1 ms maximum step stopped at its flip after
   106 ms with a time step too small at 1.25e-15 s. ngspice sets its least
   step from the maximum step, and a flip needs steps of femtoseconds. The
   dead-zone deck now limits the step to 100 us, and the linearity and ratio
   decks to a hundredth of a period and at most 200 ns, which brought the
   dead-zone run from 7 to 2.6 minutes.

2.12 Co-simulation restarted within one deck
   A second transient after reset and alterparam left the d_cosim instance
   with no inputs or outputs, and every word measure of that run failed. Each
   over-range case is therefore a run of its own, selected by a parameter.

2.13 Start-up figure accepted any periodic train
   The settling extractor took the first flip of any periodic tail as
   settled, so a comparator stuck high, firing at each end of the blanking
   at about 1.7 MHz, read as settled within 1 us. The settled tail must now
   run at iin / (C x mim_scale x 1 V) within 5% with the right sign. The
   start-up tails run 2.1% to 2.8% below that rate at tt, slow and fast.

2.14 Length of the 50 nA recovery runs
   A recovery run at 50 nA from the window centre needed 130 us of
   simulation. A 1 us positioning current now brings the ramp to about
   30 mV before the threshold, and the flip comes at 6 to 7 us with the
   same far-side margin within 0.01 mV.

2.15 Open-loop gain of the core with floating plates
   The core deck first read -180 dB, because with the low quad open its
   plates float, the operating point failed and the fallback start left IN
   near 0 V. The deck closes both quads.

2.16 Flip-control bench in the supply ramp
   The flip-control bench stopped during the supply ramp, with the first
   and the present flip control alike, where the latches, the switch and
   the bank are all subthreshold at once. Its supplies now ramp
   exponentially, and the bench keeps reltol 1e-4 and chgtol 1e-15.

2.17 Cost of a flip
   A 16 us run at 4 uA (tt, extracted core, six flips) takes 10,729 time
   points with gear, reltol 1e-4 and KLU, about 1,790 a flip, and the same
   with the flip control from cells as with the flat one. A trtol of 20, an
   itl4 of 30 and a 100 ns maximum step changed the count by less than 3%,
   and trap took 20% fewer at the same rate within 0.01%. With reltol 1e-3,
   or chgtol 1e-13, the run stopped with a time step too small at the first
   trip of the upper comparator. Small capacitors on its internal nodes took
   the run past that trip, and it then stopped at the end of the blanking,
   where the timer ramps into its inverters. The flip is therefore still
   priced at reltol 1e-4. The run was a convert deck, where XSPICE holds
   trtol at 1 (2.22), so the trtol test never reached its step control.

2.18 Operating point in mismatch samples
   Five of ten mismatch samples of the ratio bench stopped with no
   operating point, the high-range run in some and the low-range run in
   others. Gmin and source stepping failed and KLU reported a singular
   matrix at the middle node of a low-quad T-switch. 1 TOhm from every node
   to ground (rshunt) cleared the high-range runs, and more iterations,
   more stepping, noopiter or a larger gmin did not clear the low-range run
   of sample 3. The low-range run now takes its operating point in the high
   range and swaps to the low range after 10 ns, and every sample runs.

2.19 Power with the logic at transistor level
   The power deck held the macro and the logic as kit cells in one
   transient, so the 473 gates were solved at every step of a flip. It ran
   past signoff's 30 minutes, and without chgtol 1e-15 it stopped at the
   first flip with a time step too small on VDDD. The macro and the gates
   now run as two decks at the same corner and their powers are added
   (``tools/power.py``). The macro deck takes 61 s at tt.

2.20 Start-up record too short at the slow corner
   In the CI run of 61fe51e the start-up post step failed at slow, because
   the record released from the upper rail held only two periodic intervals
   after settling, where the figure needs three. The slow corner's larger
   MIM makes the period 5.5 us. The two rail records now run 36 us in place
   of 30 us.

2.21 Layout builds of two faults at once
   In the same run the shrunk-Miller fault was not judged, because its
   layout build failed. The doubled-unit fault was built at the same time,
   and IHP's PCell library writes and removes a module of a fixed name in
   the temporary folder, so one build removed the other's file. Each layout
   build now has a temporary folder of its own.

2.22 Step control with co-simulated logic
   In a deck with XSPICE A devices ngspice sets trtol to 1 before the
   transient and says so in the log ("Reducing trtol to 1 for xspice 'A'
   devices"). Only the variable xtrtol sets another value. The convert,
   over-range and range-change decks have therefore always run at trtol 1.
   With xtrtol 7 the convert deck at tt stopped with a time step too small
   just before the first trip of the upper comparator, as the decks without
   logic do when chgtol is left at 1e-14. The co-simulation decks keep
   trtol 1.

2.23 Looser tolerances in whole benches
   Six-microsecond convert runs with two flips passed with several looser
   settings, and the whole benches at tt then failed with them. With
   reltol 1e-3 and chgtol 1e-16, ratio, convert, startup and linearity
   stopped with a time step too small (ratio at 1.69 us, convert at 7.1 us,
   startup at 7.4 us, linearity at 21 us). With trap, trtol 7 and chgtol
   1e-15, ratio, startup, linearity and deadzone stopped the same way, and
   with trap and trtol 1 in the decks without logic, ratio, linearity and
   margin50 did. One femtofarad from every node to ground (cshunt) moved
   the second flip of a run by 7 ns, and an ideal supply in place of the
   0.5 Ohm source did not clear a stop. Backward Euler (maxord 1) with
   xtrtol 7 ran the 6 us convert deck without a stop, in 9,964 time points
   against 3,763 with gear at trtol 1, so the stops come with the
   second-order formulas and a longer step. In the convert deck, where the
   clock's breakpoints and trtol 1 hold the step, trap gave the same words
   at +-4 uA (tt) as gear in 23% fewer time points, but it stopped at the
   slow corner (3.6).

2.24 Model event loop at the blanking end
   The first cut of heron_model compared the end of the blanking with the
   present time exactly. The simulator keeps time in femtoseconds, so the
   wait to the blanking end could round to a time a fraction of a
   femtosecond short, and the loop waited for zero time again and again at
   that instant (flip_rate_tb at 2 uA, high range). The blanking end is now
   compared with a femtosecond of tolerance.

2.25 Parameter names in the model
   A string case statement that matched the names of the model's
   parameters set the wrong variable in Icarus 13 and printed an operand
   width error (in a test of two names, b=5 set a). The names are matched
   with an if chain on a plain string variable, and the model's tests check
   the rate of each range and the range of a doubled low-range capacitance.

2.26 Range change in the last cycle of a frame
   The logic bench (seed 7) found a word flagged settled whose flips were
   all made in the other range, and the word two frames later held
   unsettled one frame too long. The range comparison made at the clock
   edge that ends a frame was credited to the next frame, while word_range
   took the new range at that same edge. The frame that ends now includes
   that comparison, and the change flag of the new frame starts clear.

2.27 Pin access on the platform's routing tracks
   The first flow run of heron_logic took 30 minutes, 13.5 of them in pin
   access before global routing. The platform's track script puts Metal1 on
   0.48 um and Metal2 on 0.42 um, the other way round from the pitches of
   the tech LEF, so the tracks miss the cells' pins. The flow's MAKE_TRACKS
   and FASTROUTE_TCL now name tracks on the LEF's pitches with a layer
   adjustment of 0.3, and a run takes 4 to 5 minutes on a quiet machine.

2.28 Clock root over the fanout limit
   With 100 um between clock buffers the tree drove all 16 leaf buffers from
   its root, against the library's fanout limit of 8. The three flow rows
   still passed, and the derated check of slews, loads and fanouts showed
   it. 50 um between buffers adds a level of branch buffers and clears it.

2.29 Hold margin at the fast corner
   With the flow's hold margin of 0.1 ns the derated hold slack at the fast
   corner came out at 0.059 ns. The flow repairs hold without the derate and
   with the platform's Liberty (revision 0.1.3, against the kit's 0.1.4 that
   the final timing reads). A margin of 0.2 ns gives 0.170 ns.

2.30 Model capacitance from bench gate edges
   Flipping the core with bench gate sources (1 ns edges through 200 Ohm)
   gave 10.174 pF for the high range at tt, and the transistor rates came
   out 0.6% above the model's. The converter's own gate drivers inject a
   different charge. The capacitance deck now triggers the real flip
   control with a bench pulse, which gives 10.118 pF and rates within
   0.11%.

2.31 Alternating high-range periods
   Successive high-range periods alternate by 0.31% at 50 nA and 0.26% at
   2 uA, because the landing ratios after an up and a down flip differ
   (0.918 and 0.913 at tt) with all 20 units' bottom plates on one side.
   The model bench times the high-range rates over two periods, and the
   capacitance deck averages a flip in each direction.

2.32 Low-range start of the model's rate runs
   Swapping to the low range after the operating point, as the ratio bench
   does, flipped twice at the start and left the first period 2.7% short.
   The model's rate runs take the operating point in the low range.

2.33 Cost of the delay deck
   With the biased core as the gate load, one ramp slope took 578 s. The
   core's OTA is left unbiased there, with IN and VOUT held at the centre,
   which brings a slope to 50 to 90 s. At 2 mV/us the bench ramp stayed
   above the trip past the blanking and the loop flipped again, so the
   ramp returns to the centre 200 ns after the crossing.

2.34 Noise operating point at the fast corner
   The low-range operating point of the model's noise deck failed at fast
   with a time step too small. A nodeset of IN, VOUT and the plates at
   1.25 V fixed it, with the tt values unchanged.

2.35 Model bench under the doubled low unit
   In the CI run of 292c6b1 the fault doubled_low_unit_model gave no
   dynamic range, so signoff counted an error and not a catch. The model's
   leakage deck held its calibration to 1 pF of low-range feedback within
   30%, and the doubled unit gives 1.52 pF. The rate runs were also
   positioned and timed for the nominal capacitances, so by its stop time
   the run at 5 nA would have ended before its second flip. The leakage
   calibration is
   now held to the feedback that the capacitance deck measured in the same
   run, and the rate runs take the measured capacitances. A configuration
   with the model bench, the dynamic range row and this fault alone
   (``signoff run ... --only faults``) then caught it at every corner, with
   119.92, 119.11 and 120.82 dB against 125.91, 125.10 and 126.81 dB
   unpatched (tt, slow, fast), and the agreement of the unpatched runs at
   0.30, 0.29 and 0.66%.

2.36 Start of the converter decks
   The operating point held VOUT at vstart with an initial condition, so
   the OTA sat saturated, and on release VOUT and IN jumped by up to 0.5 V
   within 2 ns. The first-cut comparators were too slow to fire on it, but
   the revision 3 upper comparator did at 39 ns, and in the low range the
   loop had to move VOUT by about 1.8 V to restore IN, which threw it out
   of the window during the first blanking. The same jump made the
   low-range run of the ratio bench flip twice at its start. A bench switch
   now holds VOUT at vstart - 1.25 V above IN through the operating point
   and opens 1 ns after the start, and the timer starts part charged in a
   blanking. IN then stays within 13 mV of VB at the start. With gmin at
   1e-15 S the leakage and dead-zone decks found no operating point with
   the switch closed around the OTA (``Transient op failed, timestep too
   small``), so they keep the held start of start_state_held.inc, whose
   jump has settled long before their slopes are taken.

2.37 Stage deck approach of the thresholds
   The first form of ``flip_path`` lifted VOUT by 0.49 V in 20 ns to 10 mV
   inside a threshold. The advance inputs of the revision 3 comparators
   saturated and tripped both comparators up to 184 ns before the crossing.
   VOUT now reaches the start of each ramp at 2 V/us, 40 mV inside the
   threshold, and waits 300 ns. A bank on the forced output also dumped
   each packet into the sources and chattered the comparators, so the deck
   loads the switch with the extracted gate lines alone.

2.38 Operating point of the model's rate runs
   In the CI run of c6b9e91 the fault with a doubled low unit failed to
   move the dynamic-range row, because the model's rate deck stopped at
   tt (``Error: Transient op failed, timestep too small``), so the row
   gave no value. The deck ran its four points in one ngspice run with a
   reset between them, and every operating point after the first needed
   ngspice's transient fallback, also without the fault. Run alone, the
   2 uA point converged by gmin stepping, but the two low-range points of
   the faulty core still failed, with the start switch closed around the
   OTA. Each point now runs in an ngspice run of its own and holds VOUT and
   IN by initial conditions, as the picoampere decks do; every point of
   both cores then converged by gmin stepping in a 10 ns run at tt.

3. Rows and budgets still missed
================================

3.1 Linearity, attempt 1 (first-cut comparators)
   The first-cut comparators take 24 ns (upper) and 35 ns (lower) from the
   crossing at 0.5 mV/ns, against a loop budget of 8 ns. The overshoot grows
   with the ramp slope and compresses the rate at full scale. See the
   linearity row in the pending list for the figure.

3.2 Linearity, attempt 2 (predictive comparators)
   Both comparators were redesigned with wider, shorter input pairs, a
   replica-referenced current comparison and a prediction path (a MIM from
   VOUT into its own diode, whose current is copied into the first-stage
   load so that the comparator trips early in proportion to the slope). In
   the comparator bench the slope-dependent delay fell to 2.6 ns (upper)
   and 3.4 ns (lower) at tt, slow and fast, with offsets within 10 mV at
   3 sigma. In the assembled converter, ngspice stopped with a time step
   too small at the second flip at 500 nA, and in one of ten mismatch
   samples the lower comparator fired on the recovering overshoot, because
   a fast fall of VOUT leaves about 23 mV of prediction bias against a
   27.5 mV landing margin. The first-cut comparators were kept.

3.3 Linearity, attempt 3 (predictive comparators, output stage gated)
   The collapse of attempt 2 came before the flip, at the trip of the upper
   comparator. Its second output stage was pulled down by a device gated
   from the bias line, which the comparison node never switched. Both
   comparators got the weak half of an inverter on that node instead, and
   the lower one a smaller prediction bias (0.22 uA). The converter then ran
   three flips at 500 nA and one at 50 nA in raw ngspice at tt, and the
   comparator bench gave 3.9 ns (upper) and 3.4 ns (lower) of slope-dependent
   delay at tt, slow and fast. The linearity bench at tt still stopped with
   a time step too small at 154 us, in the 50 nA run. The first-cut
   comparators were kept, and the linearity row stays in the pending list.
   The comparator bench went back to its first form with them, because the
   slope runs of the redesign expect the shorter release of its comparators
   and stop on the first-cut ones.

3.4 Simulation budget, attempt 1 (runs positioned near a threshold)
   A sign-off of 931865b spent about 420 core-minutes in ngspice. Runs were
   then positioned near a threshold by a current, the ratio took one
   current in each range, the maximum step became a hundredth of a period,
   the clock and reset lost their capacitors, and the power row was split
   into two decks (heron-current simulation time, section 3). The CI run of
   61fe51e, now with the extracted core, spent 392 core-minutes, and a flip
   still cost about 1,750 time points against the plan's 250.

3.5 Simulation budget, attempt 2 (looser step control)
   Reltol 1e-3, trap and xtrtol 7 were tried on whole benches at tt (2.22
   and 2.23). Each stopped at least one converter deck with a time step
   too small, so the tolerances stayed as they were.

3.6 Simulation budget, attempt 3 (merged fingers, trap with the logic)
   Magic writes every finger of the core as a transistor of its own, 231 in
   all. A script of 7caef20 merged the parallel fingers into 56 devices with
   m set and dropped 10 shorted dummies, and signoff simulated that netlist
   as the core's given extraction. A time point then took 30% less time,
   with the flip times of a 6 us convert run within 15 ps. The three
   co-simulation decks also took trap. The sign-off run of 7caef20 on
   8 cores spent 204 core-minutes in the benches that finished, and it
   failed. At slow, both convert runs (trap) stopped with a time step too
   small at 7.7 us, and the linearity run (gear, merged core) at 2.75 us.
   The leakage run at 27 C had not finished after 30 minutes, where the
   same run on Magic's netlist took about a minute in the CI run of
   61fe51e. The power command failed too, because ``tools/power.py`` reads
   the flattened Magic netlist, which a given extraction replaces. Both
   changes were reverted in f7d90ce, and the CI run of b9c60a2 spent 403
   core-minutes. The step control of these decks fails
   on small changes of the netlist or of the integration method, so the
   next attempt has to find why the Newton iterations fail at every step
   size at the upper comparator's trip and at the end of the blanking,
   before the flip can be made cheaper. A trap for invalid floating-point
   operations stopped in ngspice's start-up code, before any device was
   evaluated, so it could not show whether the models return a NaN there.


3.7 Linearity, attempt 4 (revision 3 comparators with advance inputs)
   Both comparators were redesigned as the plan's revision 3 asks, in
   commit aeb7a68: differential-difference pairs of about 100 um2 (upper)
   and 39 um2 (lower) into 64 kOhm and 40 kOhm rppd loads, an advance input of
   0.30 pF and 0.27 pF from VOUT into a common-gate device on one load, two
   gain stages, a diode-clamped stage, and a comparison node held by a
   300 kOhm rhigh feedback across its first inverter (section 1.16). The
   common-gate devices run at 0.5 to 0.7 uA, 0.2 to 0.3 of gm1 against the
   plan's four times, so that the advance saturates at four to five times the
   full-scale slope and pushes the far comparator by at most 10 to 14 mV
   during the slew after a flip. The comparator bench gave delays from the
   crossing of 4.3, 4.8 and 4.4 ns (upper) and 2.4, 4.7 and -1.9 ns
   (lower), lags without the advance input of 9.7 to 10.5 ns and 3.1 to 9.9 ns, and
   advances of 5.2 to 5.6 ns and 5.0 to 5.1 ns (tt, slow and fast), at
   35 uA and 40 uA of supply at tt. The flip-path deck gave residual lags
   of 5.3 ns and 6.3 ns at tt.

   In a sign-off run of that tree with chgtol 1e-16, the linearity row
   read 0.18% at tt and 0.24% at fast, the -5 uA point stood 0.006% and
   0.50% off the positive gain, and the ratio was 19.94 to 20.08 at every
   corner and in all ten samples. At slow the linearity runs at 200 nA and
   500 nA stopped near their first crossing (``Timestep too small; time =
   6.17553e-05`` and ``2.97722e-06 ... trouble with node "vdda"``), and at
   chgtol 1e-15 the ratio runs had stopped at slow and in three of ten
   samples. trtol 1 or a 20 ns maximum step let the 500 nA run through. A
   three-flip linearity run took 6,300 to 9,100 time points, against 4,100
   to 6,800 with the first-cut comparators and the same flip control at
   chgtol 1e-15, so a flip cost 2,000 to 3,000 points. Scaled from the
   points a flip, a sign-off would come near 700 core-minutes, beyond CI's
   two hours on eight cores.
   The convert, start-up and model runs of that tree were stopped before
   they ended. The first-cut comparators were therefore restored with the
   new flip control, and the linearity row stays in the pending list with
   the figure of the run named in the datasheet.

3.8 Simulation budget, attempt 4 (flip control of revision 3)
   The flip control was rebuilt as revision 3 of the plan asks: one latch
   for each comparator, the arbiter only for a simultaneous arrival, a
   blanking timer that trips through a differential pair with a switched
   reference tap, and no Schmitt trigger (sections 1.20 to 1.23). Its bench
   took 644 to 682 time points for a flip against 883 to 911 before. With
   the first-cut comparators restored, the sign-off run of 578317f spent
   379 core-minutes in its rows, and a flip cost 1,260 to 1,530 time points
   in the convert, linearity, ratio, over-range and range-change runs,
   against the plan's 450. The comparators of the first cut, with the
   comparison node that the review found at the first of its two clusters
   of time points, are unchanged; revision 3 replaces them (section 3.7),
   and the points of this tree were not split by stage. Reltol 1e-3, trap in the
   co-simulation decks and the merged fingers of the extracted core were
   not tried again on this tree, because the plan makes them worth a try
   only once the comparison node is gone, and the revision 3 comparators
   that remove it stopped at slow even at chgtol 1e-16.
