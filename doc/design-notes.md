# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Each figure names the bench and corner of the run that showed it; the runs were made with `python3 -m camber.run` or `signoff sim` on the schematic cells of their day.

## Comparator

- **Standard-threshold PMOS pair.** With pfet_01v8 at the input the threshold is about 1.1 V in this bias, so the tail and the current sources sat in triode and the preamplifier's gain was 2.4 (preamplifier bench, tt, first cut). The pair is now pfet_01v8_lvt, and for its larger mismatch coefficient (10.9 mV um) the pair is 60/1.5 (90 um^2) instead of the plan's 10 um^2.
- **Mirror ratios set by width.** A 16:1 tail mirror drawn as one wide device gave 10:1, because the kit's threshold depends on each device's width, and the sources starved the loads (preamplifier bench, tt). Every mirror is now built from repeated equal unit devices.
- **Gain 4.0 at ff_hot with the plan's 1/5 load split (headroom bench).** The pair was near triode at x = 0.14 V and the diode's gm was too high. The diode loads now carry 1/8 of each branch with L = 2, which gives a gain of 5.4 at ff_hot (headroom bench) and still meets the headroom rule at ss_cold.
- **Enable settling of 634 ns (preamplifier bench, tt).** About 2 pF of mirror gates hung on the 2.5 uA reference branch. Smaller units (NMOS 1/6, PMOS 4/1) brought it to 224 ns at tt (preamplifier bench). The reference branch adds 2.5 uA to the plan's 10 uA bias branch.
- **Latch stuck on one decision.** The NOR set-reset latch loaded the two decision nodes unequally, depending on its held state. Two inverter stages now sit between the decision nodes and the latch, which also removed about 0.5 mV of input-referred hysteresis that one stage left (offset bench, tt, rising and falling ramps).
- **Latch-only offset read at the wrong node.** Read at the latch's inputs, the trip point moved with the latch's own kickback. The offset bench now reads the ramp at its sources. The latch-only figure still carries about 3 mV of bench error: with no mismatch it reads -3.4 mV on a rising ramp and +3 mV on a falling one (offset bench, tt, seed 0), so the lone latch favours the opposite of its last decision. The preamplifier and latch together show no such memory within the 0.25 mV ramp step.

## Sampling switches and drivers

- **Precharge PMOS drained the boost capacitor.** Its gate followed the slowly rising switch gate, so it conducted while the top plate rose and Vgs was 1.58 V instead of 1.84 V with 1.2 V in (switch bench, ff_hot). The precharge gate now has its own fast feed.
- **Switch gate kicked to -0.31 V at turn-on (switch bench).** A long-channel feed PMOS coupled its fast-falling node into the gate. The feed is now minimum size, and the slow ramp comes from a separate current-limiting PMOS whose gate sits on the quiet bottom plate.
- **Bootstrap never opened at ss_cold with 1.15 V in.** The gate was discharged towards the bottom plate, so the cascode's Vgs was VDD - vin, under its threshold, and gate and plate held each other up. The tracking bench showed it as a 0.25 LSB residual (ss_cold). The gate now discharges to vss.
- **Discharge midpoint collapsed while the gate was at 3.1 V,** putting 2.67 V across the long cascode (stress bench, ff_hot). The long channel moved to the lower discharge device and the cascode is minimum length.
- **Tracking bench drove the wrong bits.** Its converter copy took the MSB waveforms on the ports of bits 8 and 7 in the wrong order, so the n-side MSB never moved and the p-side bit 7 started the first frame at vrefp instead of vss, against the bench's own comment. The ports now follow the front end's order (the p-side MSB falls at edge 5, the n-side bit 7 rises at edge 6). After the fix the residual at the sampling edge reads 1.0e-6 LSB at ss_cold and 3.2e-6 LSB at ss_hot, and the held difference 0 LSB at both (signoff sim, track bench); before it the held difference read 0.00009 LSB.
- **False overstress in the stress bench.** Trapezoidal integration rang on small floating nodes and showed 3.1 to 3.96 V spikes (ff_hot). The stress bench integrates with Gear.
- **Discharge midpoint kicked over vdd by a faster on edge.** Once the benches drove the switches through the controller's own output buffer (an inv_4, not the bench's weaker stand-in), the falling on edge made onb rise in well under a nanosecond, and the discharge device's gate coupled the floating midpoint under the cascode from 1.66 V to 2.14 V while the gate was still boosted (stress bench, ff_hot). An nfet gate of about 5 fF (0.6/1 um) on the midpoint holds it at 1.61 V at worst. The switch gate now ramps in 33.4 ns at ss_cold (29.0 ns before) and the bootstrap's largest on-resistance rose from 175.3 to 175.9 ohm (switch bench, ss_cold).
- **Device stress above 1.98 V at ff_hot (open).** With VDD at 1.98 V, any node that leaves the rails stresses a device whose gate sits on a rail. When the n-side MSB falls, the other bottom plates of that side are kicked about 0.16 V below vss, x dips to -0.12 V under the reset switches, and the -25 mV input of the 1.25 V test stands under the hold switch's gate at VDD. The stress bench read 2.13 V at worst with the bench's own phase buffers, 2.14 V with the controller's (the discharge-midpoint kick above), and reads 2.10 V with the midpoint cap (`make review`, ff_hot); the lowest x also moved, from -0.145 V to -0.124 V, with the midpoint cap, and the cause of that is not traced yet. It is listed as open in the review table and on the pending list.

## Controller and co-simulation

- **Benches drove and loaded the blocks with inverters of their own.** The tracking, switch and stress benches drove phases and bits through a two-inverter stand-in of 0.42/0.84 and 1/2 um at 0.15 um, while the controller's output buffer is 0.65/1 and 2.6/4 um at 0.18 um; the comparator benches and the converter's unused latch output were loaded with a 0.42/0.84 um inverter, while the controller's receiver on cmp is 0.65/1 um at 0.18 um. Each deck carried its own copy. The receiver and the buffer now live in one file of their own, which the co-simulation wrapper and every such bench include, so a bench drives and loads a block as the converter does. The stronger edge showed the discharge-midpoint kick above. With the receiver as its load the latch bench resolves 3 mV in 2.13 ns at ss_cold (2.11 ns before), and with the real buffer the 256-unit bit settles in 19.2 ns at ss_cold (19.1 ns before) (latch and switch benches, `python3 -m camber.run`, ss_cold).
- **Abort seen one cycle late.** Acting on the second synchroniser flop alone, an en fall just after edge 13 reached the controller only at edge 0, so that frame raised done on a decision made without bias. Start, abort and the fall of busy now use both synchroniser flops (en_s and en_meta). An en pulse shorter than about a cycle therefore starts no frame.
- **d_cosim hung on a 34-bit output vector.** ngspice 45's Icarus shim passes at most 32 bits a port. The wrapper has one input vector and two output vectors (drive and status), flat on the SPICE side.
- **Reset missed at time zero.** With rst_n low from the start, the asynchronous reset saw no edge and the outputs stayed unknown until the first clock. The testbench and the converter benches drive rst_n from low to high after the clock runs; the controller's port description asks the host for a reset pulse.

- **Power-down current 2.37 uA at ff_hot against 2 uA.** The controller's 22 output buffers and 4 input receivers were minimum-length inverters, and at ff_hot each leaked about 100 nA with en low (a leakage deck of one buffer at ff_hot). At 0.18 um the same inverter leaks 1.2 nA, and the powerdown bench reads 0.54 uA at ff_hot (signoff sim, powerdown bench). Wake at ss_cold and the static bench at ss_cold are unchanged.

## Sizing

- **Tables at the wrong drive for switches.** The gm/ID tables are taken in saturation, which says nothing of a switch's on-resistance. `make tables` also sweeps each device at 10 mV across the channel, and `make size` takes the switch and driver widths from that on-resistance table at ss_cold.
- **Driver settling after sizing.** `make size` halved the MSB driver from the hand-chosen 4/20 um to 1/13.5 um. The 256-unit bit now settles to 1/4 LSB in 19.1 ns at ss_cold against 25 ns (switch bench), and the overshoot it gave the other bottom plates fell, which lowered the drivers' worst stress from 2.16 V to 2.09 V (stress bench, ff_hot, before and after `make size`).
- **Pair mismatch from an area law.** `make size` first took the pair's width from one Pelgrom coefficient (10.9 mV um), which promised 1.15 mV of threshold sigma for 60/1.5 um. Seeded samples of the kit disagree: 1.65 mV over 48 seeds (1.92 mV over 24 seeds of a separate deck), because the kit's mismatch does not follow one area law over width and length. `make tables` now draws a mismatch table of pfet_01v8_lvt pairs over 48 seeds, and `make size` takes the narrowest pair under 1.73 mV, which leaves 1 mV rss of the plan's 2 mV for the loads and sources. It is still 60/1.5 um. The offset bench reads a preamplifier-only sigma of 1.5 mV over the 50 samples of the CI run.
- **Load width from the wrong table.** The load rule read the pair's gm/ID from the 1 um table, not the pair's own 1.5 um one, and set a gain of 8. It gave 1.5 um loads, and the headroom bench at ff_hot then read a gain of 5.15 and a pair margin of 47 mV at x = 0.14 V. The rule now uses the 1.5 um table, and it takes the widest load that still gives a gain of 7 at tt, because the load's width also sets the pair's drain headroom. That gives 2 um again (gain 5.41 and 74 mV margin at ff_hot, headroom bench).
- **Latch pair from an area law, and a hand copy in the noise bench.** The latch's input pair and tail were chosen by hand, the pair as 5/1 um from an area law, and the noise bench carried its own copy of those four sizes, which nothing kept in step. `make tables` now draws a second mismatch table, of pfet_01v8_lvt pairs at l = 1 um over the same 48 seeds, and `make size` sizes the latch: the narrowest pair from which every wider one stays under 7 mV (4/1 um, 6.06 mV; the table is not monotonic, 3 um reads 9.64 mV and 6 um 6.65 mV), and a tail whose drop at ss_cold is a tenth of the pair's overdrive (4.5 um, from 4). The preamplifier's pair is chosen by the same rule and stays 60/1.5 um. `make size` also writes the noise bench's copy, and a unit test fails when the copy and the cell differ. After the change the latch bench at ss_cold resolves 3 mV in 2.11 ns (2.02 ns before), the offset bench at tt reads a latch-only sigma of 5.69 mV and a total of -5.12 to +5.12 mV at 3 sigma over 50 samples (signoff sim before the CI run; the clean-clone CI run of the tracking-bench commit read the same: 5.70 mV latch-only, -5.12 to +5.12 mV total, 0.212 mV noise, 0.38 LSB), the noise bench at ss_hot 0.212 mV, and the static bench at tt is unchanged at 0.38 LSB.
