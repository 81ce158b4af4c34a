Design review
=============

This table holds every case that a design review of camber-sar has found: the
two reviews of the architecture before any circuit existed (R1 to R7 in the
camber-sar design review of the plan; S1 and S2 from a second reading of the
architecture here), the review of the first circuits (F1 to F8, same document,
section Review of the first circuits), and the reviews that each change of a block's topology gets from a
review of its own before it is kept (L1, L2 for the level-down gate drives, E1 to
E6 for the comparator's equalizer, D1 to D5 for its clock delay, G1 to G5 for the release delay that replaced it,
P1 to P3 for the preamplifier's start-up, K1 to K4 for the latch's changes against device stress), and the
review of the complete converter (V1 to V10 in the camber-sar design review of the plan, section Review of the
complete converter; V4, V6, V7, V9 and V10 belong to the controller's sleep, its LVS and the datasheet, and are
not built yet). The first two reviews worked their cases on paper, with no bench; the later ones ran benches of their own.

"Covered by" names the run that guards the case: a row of the project's own
configuration (``signoff/camber-sar.toml``) or of the specification runs in CI;
a bench outside CI says so. Figures are those of the CI run of commit
109d53e (``.ci/run`` on a clean clone, 2026-12-25) unless the column names
another run. Status is one of: met (the guard runs and holds), open (the guard
runs and misses; the case stands in ``signoff/pending``), pending (the guard is
not built yet and stands in ``signoff/pending``), or kept (the case holds by
construction, with no figure to judge).

.. list-table::
   :header-rows: 1
   :widths: 5 27 6 24 18 14 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
     - Status
   * - R1
     - With x reset to VDD, the preamplifier's NMOS pair and PMOS diode loads
       had no headroom at ss_cold, 1.62 V; its gain fell below 1 and the
       latch's offset reached the input undivided.
     - high
     - x resets to vss and Cs holds at Vrefp, so the comparator works at
       0.14 to 0.44 V; PMOS lvt pair, NMOS lvt diode loads carrying part of
       each branch and NMOS current sources for the rest; PMOS-input
       StrongARM latch.
     - rows headroom_gain and headroom_margin at five corners: gain and every
       device's Vds - Vdsat at both ends of the conversion common mode
     - gain at least 6.07 (fs_hot), margin at least 93.4 mV (fs_hot)
     - met
   * - R2
     - The SNDR tone at bin 2007 of 8192 lay at 245 kHz, not near 490 kHz.
     - medium
     - Bin 4013 of 8192 (489.9 kHz).
     - row sndr of the model, which prints fin_khz beside sndr_db; the
       measurement code refuses an even bin or a tone more than 1 % from
       490 kHz, and pytest cases hold both
     - fin_khz 489.87 at every corner
     - met
   * - R3
     - Tracking returned through a 2 kOhm reset switch, about five time
       constants in the window: 2 to 3 LSB unsampled at ss with cap high.
     - medium
     - top_reset at most 400 Ohm at ss_cold, about 25 time constants.
     - rows track_sample and track_held at ss_hot and ss_cold
     - sampling residual at most 1.12e-06 LSB, held difference at most 0.000451 LSB
     - met
   * - R4
     - The block offset budgets gave 3 sigma of 10.6 mV against 12 mV, so
       one seed set in five would miss.
     - medium
     - Preamplifier sigma at most 2 mV with loads and sources, latch sigma at
       most 9 mV over a gain of at least 5.
     - row offset at five corners, 50 samples; the bench prints the
       preamplifier's own offset and gain beside the total
     - -5.55 to 5.22 mV over the five corners
     - met
   * - R5
     - en falling mid-frame stopped the comparator at once, while the
       controller, two cycles behind, raised done on a wrong code.
     - high
     - Preamplifier and latch run on en or busy; a frame in which the
       synchronised en falls ends without done; idle holds the edge-15
       pattern.
     - rows abort_cut, abort_late and abort_next at tt; planted fault
       abort_flag_kept_from_idle
     - 0 and 0 done pulses, 0 LSB
     - met
   * - R6
     - The bench's 10 uA bias had no path with en low.
     - medium
     - The bias is switched with the converter; the preamplifier ties ibias
       to vss while disabled.
     - row powerdown; the wake bench starts from the true off state
     - 0.521 uA at ff_hot
     - met
   * - R7
     - At ff, 1.98 V, the boosted gate at vin + VDD stood about 2.9 V across
       the channel's grounded end for a few ns.
     - high
     - sp parks at Vrefp before tracking; the boosted gate rises over about
       10 ns; reset, hold and driver gates swing to Vrefp (L1).
     - rows stress_vmax and stress_xmin at ff_hot with 1.25 V in
     - 2.023 V against 1.98 V; x at least -0.116 V
     - open
   * - S1
     - The host's 10 uA stopped with en while busy kept a frame running, so a
       frame could finish, or the next one start, on an unsettled bias and
       still assert done.
     - high
     - The host keeps the bias on while en or busy is high: part of the
       ibias port's description, and every converter bench does it.
     - the bias source of every converter bench; rows abort_cut, abort_late,
       abort_next
     - as R5
     - met
   * - S2
     - The last, aborted frame of a burst overwrote the code that done had
       announced, because code was registered at every edge 15.
     - medium
     - code is loaded only at an edge 15 that also asserts done, and is held
       through sleep.
     - the controller's Icarus testbench in ``make test``; the logic row's
       cocotb case ``code_held_through_sleep`` (code held through 40 cycles of
       sleep after an aborted frame of another input)
     - logic row: 0 failures (and 3 listed misses of the reset test, an
       undriven en)
     - met
   * - F1
     - At fs, 1.62 V, 85 C and x = 0.14 V the preamplifier's pair left
       saturation (margin -73 mV, gain 1.35) and the offset row read -16.0 mV
       at 3 sigma.
     - high
     - A fifth corner fs_hot and the offset row at every corner. The diode
       loads carry 1/16 of each branch at 12/1 um, so their Vgs at fs_hot
       stays under 0.42 V; NMOS units 2/8 um, PMOS units 8/2 um, tail
       35.6 uA.
     - rows headroom_gain, headroom_margin and offset at fs_hot; ``make
       crossings`` (outside CI) at ff and fs, 1.62 V, 85 C
     - gain 6.07, margin 93.4 mV, offset -5.55 to 5.22 mV at fs_hot
     - met
   * - F2
     - Most nets carried no estimated wire load.
     - medium
     - An explicit capacitance to vss on every routed net between and inside
       the blocks, 0.15 fF/um over its planned route, stated beside it; the
       array's estimates went once it was drawn and extracted.
     - every converter row; the array by its extracted netlist
     - (no figure of its own)
     - kept
   * - F3
     - The converter benches drove clk, rst_n and en from ideal sources.
     - medium
     - 50 ohm and 1 ns edges, as the comparator benches drive their clock.
     - the shared converter bench of every whole-converter row
     - (no figure of its own)
     - kept
   * - F4
     - The wake bench could pass a converter that is wrong in every frame:
       one input on a code edge, judged only against a later frame.
     - high
     - At three mid-code inputs (codes 57, 512 and 966) the second frame's
       code must lie within 11 codes of the ideal transfer (the offset budget
       plus 1 LSB), and a first code within 1 of it is correct; en rises at
       the synchroniser's worst and best phases.
     - row wake at five corners
     - first correct code at most 1.8753 us (limit 2 us; CI run of commit
       0b2e5a3)
     - met
   * - F5
     - The static fit accepted an inverted or halved transfer.
     - high
     - The fit refuses a slope outside 0.9 to 1.1 of the ideal 2.419 mV a
       code, with unit tests of an inverted and a halved transfer; row
       convert at tt on sixteen inputs.
     - rows static (five corners, extracted core) and convert (tt); the unit
       tests in ``make test``
     - static at most 0.3837 LSB, convert 0.4216 LSB
     - met
   * - F6
     - The latch's noise term counted only its input pair.
     - low
     - The noise bench counts the latch's input pair, the reset kT/C of its
       integrating nodes and, as a stated hand estimate, its cross-coupled
       pairs with the decision nodes' reset; the tail's term is stated as
       negligible.
     - row noise at ss_hot
     - 0.184 mV at ss_hot
     - met
   * - F7
     - The tracking and stress benches left x without the preamplifier.
     - medium
     - The preamplifier and latch sit on x in both benches.
     - rows track_sample, track_held, stress_vmax, stress_xmin
     - as R3 and R7
     - kept
   * - F8
     - CI ran none of the review's guards.
     - high
     - Each guard is a row of the project's own configuration with the limit
       the review set.
     - the rows named under R1, R3, R5 and R7
     - as those cases
     - met
   * - L1
     - The vdd-level control lines overshoot the rail by Miller kick into the
       thin-oxide gates of the new level-down inverters: 2.034 to 2.052 V
       with 15 to 30 fF routes (the review's bench, ff_hot).
     - high
     - Suggested: a thick-oxide input stage. Not adopted; the overshoot is
       part of R7's open figure.
     - row stress_vmax at ff_hot (1.994 to 2.007 V on these inverters)
     - as R7
     - open
   * - L2
     - The reset, hold and driver gates have no drive until vrefp reaches
       about 0.97 V, so x floats while vrefp is absent (reset on-resistance
       13.5 kOhm at 0.7 V).
     - low
     - The vrefp port's description asks the host for vrefp before en.
     - the port table of the README
     - none
     - kept
   * - E1
     - With the equalizer opening at the clock's fall, a small input after
       the MSB step kept the last decision's sign: from x = +300 mV to
       about -0.45 mV, the sign flipped only at -0.218 mV (ss_hot) and
       -0.296 mV (fs_hot) on x, up to 0.25 LSB (the review's bench); the
       convert row read 0.868 LSB at tt (signoff sim, convert).
     - medium
     - The latch's clock is delayed 6.5 to 14.5 ns after its gate, so the
       equalizer opens after the array has settled; on the delayed latch
       the same case flips at +0.005 to +0.026 mV (the review's bench, five
       corners and sf, 1.62 V, -40 C).
     - row convert at tt (inputs beside the quarter- and eighth-scale
       carries, which follow the MSB step); row static at five corners
     - convert 0.4216 LSB at tt
     - met
   * - E2
     - The equalizer's size comment gave about 0.6 kOhm; the kit gives
       1.23 kOhm at tt and 2.33 kOhm at ss_hot, 19 to 29 mV left across it
       after a 300 mV input.
     - low
     - Comment corrected.
     - (comment)
     - none
     - kept
   * - E3
     - A first clock delay ahead of the clock gate made the disabled latch
       draw 1.84 uA at ff_hot with the clock running (0.22 uA before).
     - high
     - The delay follows the clock gate; the disabled latch draws 0.22 uA
       at ff_hot again.
     - row powerdown at ff_hot
     - 0.521 uA at ff_hot
     - met
   * - E4
     - The equalizer's closing kicks x by up to +1.2 mV (fs_hot, 300 mV
       input); 0.004 to 0.026 mV of it is left at the next evaluation.
     - low
     - None needed.
     - row offset; row static
     - as R4, F5
     - kept
   * - E5
     - After a small decision the trip moves by +0.019 mV at ff_hot, so a
       constant 7.4 uV on x reads alternating signs.
     - low
     - None needed (0.008 LSB).
     - row offset (rising and falling trips)
     - as R4
     - kept
   * - E6
     - The delay's comment gave 7 to 16 ns; the review's bench reads
       6.45 ns (ff_hot) to 14.5 ns (ss_hot) for evaluation and 7.8 to
       14.3 ns for reset.
     - low
     - Comment corrected.
     - (comment)
     - none
     - kept
   * - D1
     - After the MSB step the equalizer opens before the array has settled
       at 1.98 V and -40 C, so the next decision reads part of the last
       one: its threshold at x moves by -4.14 to -4.38 mV at fs, 1.98 V,
       -40 C (3.6 LSB), -2.2 mV at tt, 1.98 V, -40 C and -1.1 mV at ff,
       1.98 V, -40 C, against -0.41 to -0.46 mV at tt, 1.8 V (the review's
       bench of the extracted array, its drivers and the comparator). The
       delay halves from 1.62 to 1.98 V, while the drivers, whose gates
       swing to vrefp, settle the array no faster.
     - high
     - The latch evaluates at the clock's rise and resets at its fall. A
       second equalizer switch holds from the fall until a release delay
       runs out: a MIM ramp charged by a mirror of the host's bias current
       trips a long NMOS at its Vgs, so the supply sets none of the delay
       (13.1 to 18.9 ns over five processes, both supply ends, both
       temperature ends and both passive corners).
     - row msb_step at tt and fs_hot with 1.98 V and -40 C: the full-scale
       ends and the codes 1.5 LSB inside the quarter-scale carries
       (1.64 LSB on the old latch)
     - msb_step 0.0733 LSB at tt and fs_hot, 1.98 V, -40 C; threshold move
       at x +0.003 to +0.023 mV at fs, 1.98 V, -40 C (the review's bench)
     - met
   * - D2
     - The clock's rise to a valid cmp at the controller's receiver takes
       22.86 ns at ss_cold for 0.1 mV at the latch, 14.41 ns of it the
       delay: 8.39 ns before the controller samples at the fall (1.37x).
     - medium
     - No delay on the evaluation (D1's fix). The controller's flow takes
       cmp's arrival, 24 ns after the rise, as an input delay.
     - latch bench (``make crossings``); rows setup and hold
     - 8.93 ns from the rise to a valid cmp for 0.1 mV at ss_cold, 22.3 ns
       before the fall (the review's bench)
     - met
   * - D3
     - The delay's long devices couple the clock gate's edges onto the slow
       node, which leaves the rails every cycle: -0.704 to 2.357 V at
       ff_hot, so the sharpening PMOS sees about 2.68 V, and the NMOS drain
       junction is forward-biased 16 million times a second beside the
       comparator.
     - medium
     - The slow inverter is gone. The ramp swings -0.006 to 1.195 V at
       ff_hot; the delay's logic nodes overshoot the supply by up to 37 mV
       at its edges (held_b 2.017 V), as the latch's older logic does
       (its output NOR 2.076 V), which case G5 keeps open.
     - no row: the stress row measures the switches and drivers
     - node ranges of the review's bench at ff_hot
     - met
   * - D4
     - The latch's reset pulls the preamplifier's output common mode down
       about 0.14 V at fs_hot, and the equalizer opens 0.3 ns later, so
       0.055 mV (ss_cold) to 0.14 mV (fs_hot) at x is left against the last
       decision.
     - low
     - The second equalizer switch holds through the reset, so the reset's
       kick lands as common mode: at most 0.013 mV at the latch after a
       small opposite decision (ff_hot, 0.1 mV input), under 0.002 mV at x.
     - row offset; row static
     - as R4, F5
     - kept
   * - D5
     - The delay's comment held only at the five corners: over five
       processes, 1.62 and 1.98 V and -40 and 85 C the evaluation delay
       runs from 5.70 to 14.49 ns and the reset delay from 5.71 to
       14.32 ns.
     - low
     - The delay is replaced; the ramp capacitor's comment gives the
       release delay over the corners and crossings.
     - (comment)
     - none
     - kept
   * - G1
     - The release delay leaves under 2x against the array's settling after
       the MSB step at the slow, hot corners: it opens at 18.4 ns at
       fs_hot, where x reaches 1 LSB at 17.7 ns and 1/4 LSB at 21.2 ns, and
       at 18.9 ns at ss_hot against 1/4 LSB at 19.6 ns (from the buffer's
       input edge). The decisions after the step at fs_hot were right for
       residues of -0.93 and +0.06 mV at x.
     - medium
     - Not mended: the margin stays under 2x. A longer ramp takes the
       preamplifier's time before the rise (12.3 to 17 ns now). Suggested:
       a faster MSB driver at fs_hot and ss_hot, or a delay from a replica
       of the driver and its bit.
     - row msb_step_hot at ss_hot and fs_hot: the full-scale ends and the
       codes half an LSB inside the quarter-scale carries
     - codes 256 and 767 right at both corners; 0.0735 LSB at ss_hot,
       0.515 LSB at fs_hot, from its ends
     - met
   * - G2
     - The delay goes as the inverse of the host's bias current. Under
       about 60 % of 10 uA the release reaches the next rise at ss_cold and
       the latch decides on a shorted input. With the bias ramping over
       1 us after en, the release is normal from 867 ns (ss_cold), one
       cycle before the first decision at 929 ns.
     - medium
     - The port states the bias's tolerance, 8 to 12 uA, and its arrival,
       settled at most 0.8 us after en (case V3); a bias under 60 % lies
       outside it.
     - rows wake (8 uA stepped 0.8 us after en) and msb_step_hot (8 and
       12 uA)
     - as V1 and V3
     - met
   * - G3
     - With en low the mirror's gate floated, held only by its diode, and
       drifted from 0.92 to 1.27 V over 450 ns at ff_hot, leaking 41 to
       44 nA through the trip branch.
     - low
     - A PMOS ties the mirror's gate to vdd while en is low.
     - row powerdown
     - 0.563 uA at ff_hot
     - met
   * - G4
     - The ramp sources run into the ramp's reset device through the whole
       high half: 3.24 uA of the latch's 6.82 uA at tt.
     - low
     - Not mended; the power row holds.
     - row power
     - 128.78 uW at tt
     - kept
   * - G5
     - Logic nodes of the latch overshoot the supply at their edges at
       ff_hot: norp_mid and norn_mid 2.137 V, tail 2.072 V, integrating
       nodes -0.204 V, preamplifier outputs -0.19 V; no device-by-device
       check was run.
     - low
     - The output NOR's series stacks are gone (case V2); the rest of the
       logic overshoot stands with V2.
     - rows stress_vmax and stress_comparator_vmax at ff_hot
     - as V2
     - open
   * - V1
     - With en at the synchroniser's worst phase and the host's 10 uA
       settled 0.8 us later, as the port allowed, the first codes at
       ss_cold were 512, 768 and 767 for inputs at codes 57, 512 and 966:
       the first correct conversion ended 2.69 us after en against 2 us.
       The preamplifier's reference node, held at vdd in sleep, still read
       1.38 V at the first decision. The wake row stepped an ideal bias
       with en.
     - high
     - The wake bench steps the host's current from zero to 8 uA 0.8 us
       after en at the worst phase (clock high 45 %) and the best phase
       (55 %), and 12 uA at the best phase. The preamplifier gained a
       start-up: two sense units against a long load drive startn, which
       lifts ibias through an lvt follower until the sense units carry the
       load, pulls the reference down through a limited switch and holds
       the tail up, so the preamplifier runs from wake; the host's bias
       lifts ibias the last 0.1 V and the start-up lets go.
     - row wake at five corners (three inputs under each of the three
       conditions); row startup_settle at five corners (the loop with no
       bias at all)
     - wake 1.8753 us at tt, ss_hot and ss_cold, startup_settle 596.5 ns
       at ss_hot (CI run of commit 0b2e5a3)
     - met
   * - V2
     - At ff_hot with +1.25 V in, 86 of the comparator's 135 devices passed
       1.98 V in abs(Vgs), abs(Vgd) or abs(Vds): at wake the ramp sources'
       drain fell to -0.566 V, the latch's tail to -0.256 V, the
       preamplifier's tail to -0.182 V, the mirror's gate rose to 2.080 V;
       every cycle the output NOR's series devices saw 2.072 V. The stress
       row covered only the front end, at 2.023 V.
     - high
     - The stress bench runs the whole converter through a wake, two
       frames, a sleep and a second wake, at 12 uA with en and kept on
       through the sleep or 0.8 us late, and measures all 300 transistors
       of the analog blocks. Mended at their causes: the ramp sources
       drive the ramp directly, a MIM capacitor on the latch's tail, a
       bleed on the mirror's gate, an output latch without series stacks,
       the start-up's tail follower, sleep switches on the preamplifier's
       outputs. Not mended: the overshoot of logic nodes and of the
       controller's lines at their edges, at most 75 mV, in 139 devices.
     - rows stress_vmax, stress_front_vmax, stress_comparator_vmax and
       stress_xmin at ff_hot
     - 2.053 V, front end (bootstrap's cascode); comparator 2.0482 V;
       140 of 302 devices over (CI run of commit 8cbaff1)
     - open
   * - V3
     - With 12 uA the equalizer opened 16.1 ns after the fall at fs_hot
       while x was still 2.4 mV from its value after the MSB step; under
       about 6 uA the release reached the next rise. The port gave 10 uA
       with no tolerance.
     - medium
     - The port states 10 uA +-20 %. msb_step_hot runs at 8 and 12 uA with
       the clock high 55 %, which leaves the release the shortest low half;
       wake runs at 8 and 12 uA. The release runs 12.8 ns (ff_hot, 12 uA)
       to 22.8 ns (ss_cold, 8 uA) after the fall.
     - row msb_step_hot at ss_hot and fs_hot, ibias_scale 0.8 and 1.2;
       row wake
     - 0.515 LSB at fs_hot (8 uA), 0.0735 LSB at ss_hot, clock high 55 %
       (CI run of commit 8cbaff1)
     - met
   * - V5
     - After a failed make core (PDK_ROOT empty) the block benches
       included the array's schematic without a word, and make crossings
       did not build the core first; a missing ngspice gave a traceback, a
       bad PDK_ROOT "the cell was not read".
     - medium
     - Benches include the extracted array only, and a deck that places
       the array stops with a line naming make core when it is missing;
       a missing ngspice, Magic, netgen, KLayout or signoff, an empty
       PDK_ROOT and one without sky130A each give one line; make
       crossings and make review build the core first.
     - pytest cases of tests/test_tools.py (missing array, missing tool,
       unset and wrong PDK_ROOT, one line and exit 2)
     - 8 cases pass (CI run of commit 8cbaff1)
     - met
   * - V8
     - The clean-clone run read 192.8 CPU minutes against 200, with more
       drawn blocks to come.
     - medium
     - KLU in the converter, abort, power, track and model runs, a 2 ns
       maximum step in the abort and track benches, an offset search of 9
       steps around the preamplifier's own offset, and the planted abort
       slip aimed at the one-run abort row instead of the wake row at five
       corners. Each setting was compared before and after on the benches
       it touches (design notes, Benches).
     - the CI run's CPU time, and the README's table of CPU a bench
     - 137.6 CPU minutes, 20.2 minutes on 8 cores (CI run of commit
       8cbaff1 on a clean clone)
     - met
   * - P1
     - As aon rises at ff_hot, the enable inverter's output enb is kicked
       54 mV over vdd through the inverter's own overlap, which puts the
       start-up's switches at 2.03 V, and startn then dips 14 mV under
       vss, 1.99 V on the follower, the tail follower and the reference
       pull-down.
     - medium
     - Not mended: the same edge overshoot as V2.
     - row stress_comparator_vmax at ff_hot
     - as V2
     - open
   * - P2
     - With no bias at all the start-up loop settles within 5 mV only 555
       to 601 ns after en at ss_hot and two crossings, and startn still
       swings 29 to 39 mV peak to peak 0.6 to 0.8 us after en; the notes
       claimed 0.5 us. The loop is stable (under 1 mV by 1.5 us).
     - low
     - The notes give the review's figures; a row holds the settling
       under the bias's arrival limit.
     - row startup_settle at five corners
     - 596.5 ns at ss_hot (CI run of commit 8cbaff1)
     - met
   * - P3
     - A host that keeps its bias on through sleep: when aon falls, ibias is
       pulled down in some 30 ns and the sources' gates took the
       preamplifier's outputs to -0.233 V at ff_hot, under -20 mV for the
       whole sleep (older than the start-up).
     - medium
     - Two long NMOS switches on enb hold the outputs at vss while en is
       low; the stress bench sleeps with the bias kept on. The outputs
       still dip to -0.067 V for some 10 ns as aon falls, as the switches
       turn on with the sources' gates falling.
     - row stress_comparator_vmax (run with the bias kept through the
       sleep)
     - -0.067 V at aon's fall, vss after it (a converter run at ff_hot,
       12 uA kept, en low from 2.23 us); the row as V2
     - open
   * - K1
     - At the first low half after wake at ff_hot the ramp floats while
       the ramp sources are still nearly off, and bias_p's fall pulls it
       to -75 mV (-88 mV at ff, 1.98 V, -40 C), 2.055 to 2.068 V across the
       ramp sources.
     - medium
     - The bleed's switch (K2) now takes bias_p down from vdd at wake, so
       bias_p falls before the first fall.
     - row stress_comparator_vmax at ff_hot
     - ramp -20 mV at the first low half (a converter run at ff_hot,
       12 uA with en, +0.3 V in); the ramp sources 2.021 V (stress
       bench, signoff sim)
     - open
   * - K2
     - The bleed's NMOS switch, gate on en, passed nothing above 1.3 to
       1.5 V, so bias_p stayed at 2.04 V until the first fall at ff_hot.
     - medium
     - The switch is a PMOS on en's complement.
     - row stress_comparator_vmax at ff_hot
     - bias_p at most 1.980 V, 1.56 V 40 ns after aon rises (the same
       converter run)
     - met
   * - K3
     - The notes' 8.5 ns between the release and the next rise at ss_cold
       with 8 uA holds at a 50 % clock; at the port's 55 % it is 4.9 to
       5.6 ns.
     - low
     - The ramp capacitor's comment and the notes give the 55 % figure;
       msb_step_hot runs at 55 %.
     - row msb_step_hot (clock high 55 %)
     - as V3
     - met
   * - K4
     - The bleed's comment said it leaks a few nA in use; it carries
       0.55 fA at ff_hot, 8 uA.
     - low
     - The comment is corrected.
     - (comment)
     - none
     - kept
   * - W1
     - A bias stepped on at 0.8 us left the MSB decision 1.7 ns of release
       margin, not 5.3; a mismatch sample read 511, then 513.
     - high
     - Eleven wake cycles.
     - rows wake_margin, wake_mismatch
     - 0.9871, 1.8176 us (CI run 0b2e5a3)
     - met
