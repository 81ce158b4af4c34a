Design review
=============

The plan was reviewed twice before the circuits were built, by reading the
specification and the plan and working concrete cases by hand. No simulation
was run in either review. Every case below was checked against the plan's own
arithmetic, the plan was changed where the case held, and no limit was eased.
The figures of the runs that guard each case are in the Review table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With x reset to VDD, the preamplifier's NMOS pair and PMOS diode loads
       had no headroom at ss_cold, 1.62 V; gain fell below 1 and the latch's
       offset reached the input undivided.
     - high
     - x resets to vss and Cs holds at Vrefp, so the comparator works at 0.14
       to 0.44 V; PMOS pair with lvt diode loads carrying a fifth of each
       branch and NMOS current sources for the rest; PMOS-input StrongARM.
     - headroom bench at four corners: gain and every device's Vds - Vdsat
       at both ends of the conversion common mode
   * - R2
     - The SNDR tone at bin 2007 of 8192 lay at 245 kHz, not near 490 kHz.
     - medium
     - Bin 4013 of 8192 (489.9 kHz).
     - model bench (not built yet, listed as pending)
   * - R3
     - Tracking returned through a 2 kOhm reset switch, about five time
       constants in the window, 2 to 3 LSB unsampled at ss with cap high.
     - medium
     - top_reset at most 400 Ohm at ss_cold, about 25 time constants.
     - tracking bench at ss_hot and ss_cold: residual at the sampling edge
   * - R4
     - The block offset budgets gave 3 sigma of 10.6 mV against 12 mV, so one
       seed set in five would miss.
     - medium
     - Preamplifier sigma at most 2 mV with loads and sources, latch sigma at
       most 9 mV over a gain of at least 5.
     - offset bench prints the preamplifier's and the latch's own offsets
   * - R5
     - en falling mid-frame stopped the comparator at once while the
       controller, two cycles behind, raised done on a wrong code.
     - high
     - Preamplifier and latch run on en or busy; a frame in which the
       synchronised en falls ends without done; idle holds the edge-15
       pattern.
     - abort bench (en dropped mid-frame and raised again)
   * - R6
     - The bench's 10 uA bias had no path with en low.
     - medium
     - The bias is switched with the converter; the preamplifier ties ibias
       to vss while disabled.
     - powerdown bench; wake bench starts from the true off state
   * - R7
     - At ff, 1.98 V, the boosted gate at vin + VDD stood about 2.9 V across
       the channel's grounded end for a few ns.
     - high
     - sp parks at Vrefp before tracking; the boosted gate rises over about
       10 ns.
     - stress bench at ff_hot with 1.25 V in: largest device voltages and
       the lowest x

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The host's 10 uA stopped with en while busy kept a frame running, so a
       frame could finish, or the next one start, on an unsettled bias and
       still assert done.
     - high
     - The host keeps the bias on while en or busy is high. This is part of
       the ibias port's description, and every converter bench does it.
     - converter benches' bias source; abort bench
   * - S2
     - The last, aborted frame of a burst overwrote the code that done had
       announced, because code was registered at every edge 15.
     - medium
     - code is loaded only at an edge 15 that also asserts done, and is held
       through sleep.
     - controller testbench (Icarus); the cocotb bench is not built yet and
       is listed as pending
