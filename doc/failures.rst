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
   410 ns to recover. 5 pF on each tap holds it to 2.6 mV and 300 ns.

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

2.4 Simulation time of the converter
   The first convert run did not finish in 15 minutes. The deck's print step
   of 2 ns also limited the largest time step to 2 ns. A maximum step of
   20 ns and the KLU solver brought a 5 us stretch from 69 s to about 40 s.
   Each flip still costs about 800 time steps.

3. Rows still missed
====================
