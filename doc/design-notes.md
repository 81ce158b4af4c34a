# Design notes

We keep here each failure we met while building the converter, with its cause and the fix. Each figure names the bench and corner of the run that showed it. Unless a note names a CI run, the runs were made with `python3 -m camber.run` or `signoff sim` on the cells of their day, on the schematic core before the core was drawn and on the extracted core after it.

## Comparator

- **Standard-threshold PMOS pair.** With pfet_01v8 at the input the threshold is about 1.1 V in this bias, so the tail and the current sources sat in triode and the preamplifier's gain was 2.4 (preamplifier bench, tt, first cut). We moved the pair to pfet_01v8_lvt, and for its larger mismatch coefficient (10.9 mV um) we drew the pair at 60/1.5 (90 um^2) rather than the 10 um^2 of the first budget.
- **Mirror ratios set by width.** A 16:1 tail mirror drawn as one wide device gave 10:1, because the kit's threshold depends on each device's width, and the sources starved the loads (preamplifier bench, tt). We now build every mirror from repeated equal unit devices.
- **Gain 4.0 at ff_hot with the loads carrying 1/5 of each branch (headroom bench).** The pair was near triode at x = 0.14 V and the diode's gm was too high. The diode loads now carry 1/8 of each branch with L = 2, which gives a gain of 5.4 at ff_hot (headroom bench) and still meets the headroom rule at ss_cold.
- **Enable settling of 634 ns (preamplifier bench, tt).** About 2 pF of mirror gates hung on the 2.5 uA reference branch. Smaller units (NMOS 1/6, PMOS 4/1) brought it to 224 ns at tt (preamplifier bench). The reference branch added 2.5 uA to the 10 uA bias branch.
- **Latch stuck on one decision.** The NOR set-reset latch loaded the two decision nodes unequally, depending on its held state. Two inverter stages now sit between the decision nodes and the latch, which also removed about 0.5 mV of input-referred hysteresis that one stage left (offset bench, tt, rising and falling ramps).
- **Latch-only offset read at the wrong node.** Read at the latch's inputs, the trip point moved with the latch's own kickback. The offset bench now reads the ramp at its sources. The latch-only figure then still read -3.4 mV on a rising ramp and +3 mV on a falling one with no mismatch (offset bench, tt, seed 0); the next note found the cause.
- **Latch memory that was the integrator's.** At ff_hot the lone latch tripped at -57 mV on a rising ramp and +50 mV on a falling one, and the offset row read -17.68 mV at 3 sigma (CI run of commit 02f086a). With ngspice's default trtol of 7 the 1 ns step ran over the latch's decision, which takes about 0.3 ns at ff_hot, and the trip moved with the last decision by up to 110 mV. The offset and latch benches now run with trtol=1 and reltol=1e-4, where a 1 ns step agrees with a 0.05 ns one within 0.05 mV, and the latch bench measures the memory of four copies on ramps of 0.05 mV an edge. The memory reads one ramp step, 0.05 mV, at all seven crossings (latch bench, `make crossings`).
- **Latch tail as a switch at the new input level.** Once the preamplifier's output level fell to 0.36 to 0.51 V (F1), the minimum-length 4.5 um tail left the latch's pair at a gm/ID near 2 at ff_hot, so the current-factor mismatch over that overdrive took the lone latch's sigma to 9.9 mV, and the integrating nodes dipped to -0.75 V below vss at the clock's rise (a deck of the lone latch, ff_hot). The tail is now the pair's current source, 0.84/1 um for 16.1 uA at tt with its gate at vss, gm/ID 7 on each side. Over 21 paired samples at ff_hot (the lone-latch deck) tails for gm/ID 3, 7 and 9 gave 9.6, 6.9 and 6.5 mV, and 2.8, 5.8 and 8.0 ns for 3 mV at ss_cold. The dip is now -0.21 V at ff_hot and -0.12 V at ss_hot, and the latch resolves 3 mV in 5.88 ns at ss_cold (`make crossings`, latch bench).
- **Preamplifier slow to recover from a large input.** With the loads at 1/16 of the branch, the static row read 5.71 LSB and the convert row 5.64 LSB at tt (CI run of commit 02f086a): codes near mid-scale came out 6 LSB off. A decision of +29 mV at x left the preamplifier's low output at 0.16 V, its sources in triode and its diode off; on the next input of -5.5 mV the low side rose with only about 1.7 uA into some 260 fF of pair drain, load gate and route, 5 mV a ns, and at the next edge its output still read +17 mV where it should have read -47 mV (a probed converter run at tt, -0.22 V in). A load share large enough to recover in time would cost the gain that F1 needs. The latch now shorts its inputs, the preamplifier's outputs, with a 1/0.15 um NMOS from its decision until its reset (section EQUALIZER of the latch), so each decision starts the preamplifier from balance. The same input now reads code 421, its ideal, and the static bench reads 0.3837 LSB at tt and 0.325 LSB at fs_hot on the extracted core (signoff sim, static). This changed the latch's topology; its review is in the design review, cases E1 to E6.
- **Preamplifier collapsed during the array's transient.** With the equalizer opening at the clock's fall, the convert row read 0.868 LSB at tt and at ss_cold (signoff sim, convert): each input beside the quarter-scale and eighth-scale carries read the carry's lower code on the negative side and the upper one on the positive side. The controller switches the array at that same fall, so after the MSB step of 279 mV x swept down to -0.575 mV over some 12 ns, the preamplifier's low side collapsed to 0.067 V on the way, and at the next edge its output still read +180 mV (a probed converter run at tt, -0.618 V in). The latch's clock now passes a slow inverter after its gate (section CLOCK DELAY): it evaluates and resets 6.5 to 14.5 ns after the clock's edges, so the equalizer holds the preamplifier balanced while the array settles and the preamplifier keeps about a half period before the decision. The convert row reads 0.4216 LSB at tt, and 0.4216 LSB at ss_hot outside the row's corner (signoff sim, convert), every carry on its ideal side. The latch bench's clock-to-output time, which now holds the delay, is 8.6 ns at ff_hot to 19.9 ns at ss_cold, 11 ns or more before the controller samples cmp at the fall (latch bench, `python3 -m camber.run`). Its first cut put the delay ahead of the clock gate, and the disabled latch then drew 1.19 uA at tt with the clock running (latch bench, i_gated_na); the gate now comes first and it draws 2 nA at tt and 0.21 uA at ff_hot (latch bench), and the powerdown bench reads 0.52 uA at ff_hot (signoff sim, powerdown). The delay's review is in the design review, cases D1 to D5.
- **The latch's delay followed the supply, the array did not.** The review of the delay stepped the MSB on the extracted array through its drivers and found the next decision's threshold moved by -4.14 to -4.38 mV at x at fs, 1.98 V, -40 C (3.6 LSB) and by -2.2 mV at tt, 1.98 V, -40 C (Design review, case D1). The slow inverter's delay halves from 1.62 to 1.98 V, while the drivers, whose gates swing to vrefp, settle the array no faster, so the equalizer opens at 6.9 ns while x is still 13 mV away at 10.8 ns. A longer delay mends that case but leaves 3.45 ns before the controller samples at ss_cold. The release delay below replaced it.

- **Preamplifier pair out of saturation at fs_hot (the Design review, section Review of the first circuits, F1).** At fs, 1.62 V, 85 C and x = 0.14 V the headroom bench read a pair margin of -73 mV and a gain of 1.35, and the offset row read -16.0 mV at 3 sigma over 50 samples. The load diodes' Vgs there was 0.593 V against a pair Vsg of 0.571 V, so the pair's drains sat above x plus its threshold. We cut the loads' share of each branch from 1/8 to 1/16 and widened them to 12/1 um, so their Vgs at fs_hot stays under 0.42 V while the gain stays near 7 (load gm/ID 20.8 against the pair's 9.6). The headroom bench now reads a gain of at least 6.07 and a pair margin of 93 mV at fs_hot, and 7.07 and 156 mV at ff, 1.62 V, 85 C (signoff sim, headroom). The output level, which is the latch's input level, fell from 0.55 to 0.63 V to 0.36 to 0.51 V.
- **Loads fed by a current difference.** A load carries the tail's half less its sources, so a ratio error between the PMOS and NMOS mirrors reaches it multiplied by the split. Twenty seeded runs of the 1/8 cell at tt read tails of 35.7 to 42.9 uA and load currents of 0.50 to 4.07 uA. The reference now takes 8.9 uA in four units and the PMOS units are 8/2 um, and the load current's sigma at tt is 0.24 uA on about 1.1 uA (preamplifier bench, 20 seeds).
- **Gain 5.48 at fs_hot with short current sources.** With 1/6 um NMOS units and an 8/1 um load the sources sat near their Vdsat at x = 0.14 V, and at ff_hot the load carried 1.69 uA instead of 1.25 uA (headroom bench). The units are now 2/8 um.
- **Tail 40.2 uA at ff, 1.98 V, 85 C with passives high** (`make crossings`, preamplifier bench), over the 40 uA budget, with eight bias units. The host's 10 uA now feeds nine, which sets the tail at 35.6 uA.
- **Latch noise integration gain read too late.** The noise bench first read the latch's integration gain when the decision nodes' mean reached 0.1 V and got 0.63 at ss_hot, because the integrating nodes had by then run up to the tail and their difference had collapsed. It now takes the largest difference between the tail's turn-on and that point (2.97 at ss_hot). The latch terms are now counted at its input: input pair 0.607 mV, reset kT/C of the integrating nodes 0.493 mV, cross-coupled pairs with the decision nodes' reset 0.825 mV (a hand estimate, (2 + 8 gamma) kT/C), tail negligible (noise bench, ss_hot, before the latch was resized).

- **A release that followed the supply (the design review, D1 to D3).** The slow inverter that delayed the latch's clock halved its delay from 1.62 to 1.98 V, so at fs, 1.98 V, -40 C the equalizer opened before the array had settled after the MSB step and the next threshold moved by 4.1 to 4.4 mV at x. The same delay cost the decision 14.4 ns at ss_cold, and its slow node left the rails by 0.7 V. The latch now evaluates at the clock's rise and resets at its fall, and a second equalizer switch holds from the fall until a ramp, a MIM capacitor charged by a mirror of the host's bias, trips a long NMOS at its Vgs. The release comes 13.1 to 18.9 ns after the fall over five processes, both supply ends, both temperature ends and both passive corners, and the supply moves it by 0.4 ns at most. The threshold after the MSB step moves by +0.003 to +0.023 mV at fs, 1.98 V, -40 C, and cmp is valid 8.93 ns after the rise at ss_cold for 0.1 mV (the review's benches). A row, msb_step, runs the converter at 1.98 V and -40 C at tt and fs_hot on four inputs, the full-scale ends and the codes 1.5 LSB inside the quarter-scale carries; the old latch misses it at 1.64 LSB. In the CI run of commit 9e3fddd the row reads 0.0733 LSB at both, power 128.78 uW at tt (125.05 before), noise 0.175 mV at ss_hot, and offset -5.55 to +5.22 mV at 3 sigma over the five corners (-4.59 to +4.82 before). The offset's wider spread is within the row, and its cause is not traced yet.
- **The first ramp drove held below ground.** The ramp ran to vdd, and when it reset the long trip device's channel charge drove held to -0.79 V (tt). A keeper now holds held low once tripped, the ramp stops near the trip level, and held is set before the ramp resets.
- **Delaying the reset itself left the preamplifier too little time.** With the reset at the end of the release delay, the reset's kick left 0.25 mV at the latch's input against the last decision, and 0.1 mV inputs were read wrong (tt). The reset stays at the fall, and the second equalizer switch takes its kick as common mode.
- **A three-input gate dipped below ground.** One equalizer driven by a three-input NAND had its inner node at -0.19 V at ff_hot. Two switches, each driven by a two-input gate, replaced it.
- **A long keeper coupled held's edges into held_b**, up to 2.07 to 2.10 V at ff_hot. The keeper is a minimum device over a long one whose gate is at vdd, and held_b now peaks at 2.017 V.
- **The mirror floated in sleep (design review, G3).** With en low the mirror's gate was held only by its diode, drifted from 0.92 to 1.27 V over 450 ns at ff_hot and leaked some 40 nA. A PMOS now ties it to vdd while en is low; powerdown reads 0.563 uA at ff_hot (`signoff sim`, powerdown).
- **The ramp sources' drain pulled below ground (design review, V2).** With the stop switch in series, the ramp sources' drain floated while the switch was off and gave up the sources' channel charge as the mirror's gate fell at wake: -0.566 V at ff_hot, 2.546 V across the sources (a converter run at ff_hot, +1.25 V in, wake and two frames, every latch node probed). The sources now drive the ramp directly and follow it to vdd after the trip. The keeper and the early set still hold held, whose lowest value is 0.000 V, and the ramp's lowest is -0.022 V (same run).
- **The latch's tail kicked below ground at wake (V2).** In sleep the preamplifier's outputs sit at vss and the tail settles at 0.1 V; the tail device's turn-on at the first evaluation drew its channel charge from the tail and took it to -0.26 V, 2.24 V across the tail device. A 3.5 x 3.5 um MIM capacitor on the tail keeps it at +0.043 V, and its overshoot at the reset fell from 2.071 to 2.046 V (same run).
- **The mirror's gate lifted above vdd at wake (V2).** While the host's bias rises at wake, the mirror unit's channel charge, of which the model gives the drain a share, lifts bias_p where the diode cannot pull it back: 2.079 V at ff_hot. A cascode with its gate at vdd moved the charge onto its own source, which rose to 3.81 V, and was dropped. A bleed now takes bias_p down into ibias while bias_p sits a threshold above ibias; in use it is 0.2 V or more under its threshold. bias_p peaks at 1.992 V, at en's rise (same run).
- **The output NOR's series node floated above vdd (V2, G5).** When outn rose with set_r already high, the upper PMOS turned off with the series node at vdd and both devices off, and its gate's edge lifted the node to 2.07 V (2.137 V in the review). The output latch is now two weak inverters, each output pulled low by its set input, with no series stack. With it and the tail capacitor the latch bench at ss_cold resolves 3 mV in 7.23 ns (5.95 ns before) and takes 404 fC a cycle (368 fC), and the power row reads 130.40 uW at tt (128.78 uW) (`python3 -m camber.run`, `signoff sim`).
- **The release came later with the ramp sources on the ramp.** Their drains joined the ramp's capacitance, and the equalizer opens 0.2 to 0.9 ns later than before: 14.5 to 19.5 ns after the clock's fall at the five corners with 10 uA, 12.8 ns at ff_hot with 12 uA and 22.8 ns at ss_cold with 8 uA, which leaves the preamplifier 8.5 ns before the next rise with the clock high for half its period and 4.9 to 5.6 ns at the port's 55 % (a copy of the latch bench with the bias scaled, `python3 -m camber.run`; the latch's review, case K3). msb_step_hot reads 0.515 LSB at fs_hot and 0.0735 LSB at ss_hot at both 8 and 12 uA, 0.0735 LSB at ss_cold with 8 uA, and the static bench at ss_cold with 8 uA 0.3837 LSB, its figure at 10 uA (signoff sim; static.measure with the bias scaled).
- **Logic edges still carry the latch's nodes past the rails (V2, open).** After the fixes above the largest |Vgs|, |Vgd| or |Vds| of a latch device at ff_hot is 2.048 V (same run as above), and most logic devices read 1.99 to 2.05 V: held floats at 2.033 V after the set device turns off at wake, while the mirror is too weak to bleed it; hold's fall couples clock to -0.065 V through the hold gate's PMOS; set_r and set_s rise to 2.036 V and the decision nodes fall to -0.054 V at the reset; en's own edge reaches -0.024 V. A stiffer clock inverter and weaker sense pull-ups moved the overshoot to hold (2.048 V) and sense_rb (2.041 V) and were dropped. Mending these needs the edges' rates set against each node's drive, gate by gate.

- **First conversion wrong with a late bias (design review, V1).** The host's 8 uA, stepped 0.8 us after en, had to charge some 6 pF of NMOS mirror gates on ibias (47 units of 2/8 um and the latch's mirror) before the sinks could pull the reference's 2.6 pF of PMOS gates down from vdd; the preamplifier settled 550 to 700 ns after the step (a deck of the preamplifier and latch, ss_cold), while the first decision comes 170 to 230 ns after it. The wake row read 2.69 us at ss_cold, first codes 512, 640 and 767 for inputs at codes 57, 512 and 966 (signoff sim, wake). A start-up now runs the preamplifier from wake (section START-UP). Two sense units, equal to the mirror's, against a long PMOS load drive startn; startn lifts ibias through an lvt follower until the sense units carry the load, 0.15 to 0.48 uA a unit over the corners against the 0.89 uA a diode unit carries at 8 uA, and pulls the reference down through a switch over a long limiter (8 uA at ss_cold to 11 uA at ff_hot), so the tail runs before the host's bias comes. The wait loop's first peak is 40 to 92 mV over its level, and with no bias at all ibias settles within 5 mV 555 to 601 ns after en at ss_hot and at the crossings of ff at 1.62 V and 85 C and sf at 1.62 V and -40 C, with startn still swinging 29 to 39 mV 0.6 to 0.8 us after en (the start-up's review, case P2); the row startup_settle holds this settling under 0.8 us at the five corners (startup bench). The host's bias then lifts ibias only from the sense level, startn falls to some 50 mV and the start-up lets go. ibias settles within 5 mV 105 to 162 ns after the step (the same deck at ss_cold, tt and ff_hot, at ff and fs at 1.98 V and -40 C, and at sf at 1.62 V and -40 C), and every first code of the wake bench is exact at all five corners; the row reads 1.688 us at ss_cold (signoff sim, wake). With the step as late as 1.03 us, at the first decision, the first codes at ss_cold and the worst phase are still exact (a converter run).
- **The start-up's load kicked startn to -0.34 V at wake.** With the enable switch on the vdd side, the long load's channel charge moved as its source rose to vdd (the deck above, ff_hot). The load now sits at vdd, always on with its gate at vss, and the switch lies between it and startn.
- **The follower's gate charge lifted startn to 2.15 V** as ibias rose (the deck, ff_hot). A 1/2 um NMOS gate, 17 fF, on startn holds it at 1.86 V.
- **Preamplifier tail node under vss at wake (design review, V2).** As the tail units turn on they draw channel charge from the tail node, which nothing else holds while the pair is off: -0.185 V at ff_hot (converter run, +1.25 V in, probes on every preamplifier node), and -0.22 V once the start-up pulled the reference down fast (the deck). A follower on startn now holds the tail up while the start-up runs; the tail stays above +0.129 V (converter run, ff_hot, with the bias at once and stepped at 0.8 us).
- **Preamplifier outputs under vss at wake.** When ibias rose before the tail ran, the sources' channel charge pulled the outputs to -68 mV (converter run, ff_hot, before the start-up), which puts the latch's input pair over 1.98 V. The limiter now pulls the reference at 11 uA at ff_hot, and with the tail follower the pair lifts the outputs before the sources turn on: they stay above +6.4 mV (converter run, ff_hot).
- **The reference kicked over vdd at wake.** A long lvt pull-down took channel charge from the reference as it turned on and lifted it 2.5 mV over vdd (the deck, ff_hot); the sinks turning on lifted it 42 mV before the start-up (converter run, ff_hot). The pull-down is a minimum switch over the long limiter, and the reference peaks 0.6 mV over vdd (converter run, ff_hot).
- **en's undershoot reaches the enable devices (open).** aon dips to -21.8 mV at en's rise at ff_hot, before and after the start-up, which puts XMoffp, XMenp and XMenn at 2.002 V (converter run, +1.25 V in, wake and two frames). The dip comes from the controller's output buffer on aon; no device with its gate on en can avoid it. The enable inverter's output enb is kicked 54 mV over vdd through the inverter's own overlap as aon rises, which puts XMoffn, XMstartsw and XMstartoff at 2.03 to 2.04 V, and startn then dips 14 mV under vss (the start-up's review, case P1, at a 0.01 ns step); the stress bench reads the preamplifier's worst at 2.041 V (ff_hot), against 2.203 V before the start-up.
- **Preamplifier outputs under vss in sleep (the start-up's review, case P3).** A host may keep its bias on through sleep. When aon falls, XMoffn pulls ibias down in some 30 ns, and the sources' gates took the outputs to -0.233 V with them, where they stayed under -20 mV through the sleep (a converter run at ff_hot, 12 uA held on; the cell before the start-up read -0.230 V). Two long NMOS switches on enb now hold the outputs at vss while en is low: the outputs dip to -0.067 V for some 10 ns as aon falls and sit at vss after it (a converter run at ff_hot, 12 uA kept, en low from 2.23 us), and the stress bench sleeps and wakes again with the bias kept on.

- **Comparator devices over 1.98 V at ff_hot (design review, V2; open after three attempts).** On the whole-converter stress bench the comparator read 2.649 V before this work (latch 55 of 60 devices over, preamplifier 28 of 75).
  1. The preamplifier's start-up holds its tail up until the host's bias comes, so the tail no longer passes vss at wake (-0.185 V before, +0.129 V after), and the reference peaks at 1.981 V (2.022 V before).
  2. The latch's ramp sources drive the ramp directly, its tail carries a MIM capacitor, a bleed holds the mirror's gate at wake, and the output latch lost its series stacks. The latch's worst fell from 2.649 to 2.048 V (a converter run probing every latch node, ff_hot).
  3. A stiffer clock inverter and weaker sense pull-ups in the latch moved the overshoot to hold (2.048 V) and sense_rb (2.041 V) and were not kept.
  The latch's review then found the ramp still pulled to -75 mV at the first low half after wake, and the mirror's gate at 2.04 V until the first fall, because the bleed's NMOS switch passed nothing above 1.3 to 1.5 V (Design review, cases K1 and K2). The switch is now a PMOS on en's complement: bias_p peaks at 1.980 V and is at 1.56 V 40 ns after aon rises, the ramp dips to -20 mV at the first low half, and the release comes 12.4 to 12.8 ns after each fall with 31 ns to the next rise (a converter run at ff_hot, 12 uA with en, +0.3 V in, code 635 against 636); the ramp sources read 2.021 V (2.055 V before; stress bench). The stress bench now reads 2.048 V for the comparator at ff_hot, 74 of 148 devices over (`signoff sim`, stress). What remains is the overshoot of logic nodes at their edges, at most 75 mV, in the latch's clock gate, ramp, held, set and decision nodes and in the preamplifier's enable inverter; aon itself, the controller's line, dips 22 mV under vss at en's rise. Holding every one under 1.98 V needs each gate's edge rate set against the node it couples into, gate by gate, and the controller's lines entering the blocks without their overshoot. The devices stand in `signoff/pending` with their figures.

## Sampling switches and drivers

- **Precharge PMOS drained the boost capacitor.** Its gate followed the slowly rising switch gate, so it conducted while the top plate rose and Vgs was 1.58 V instead of 1.84 V with 1.2 V in (switch bench, ff_hot). The precharge gate now has its own fast feed.
- **Switch gate kicked to -0.31 V at turn-on (switch bench).** A long-channel feed PMOS coupled its fast-falling node into the gate. The feed is now minimum size, and the slow ramp comes from a separate current-limiting PMOS whose gate sits on the quiet bottom plate.
- **Bootstrap never opened at ss_cold with 1.15 V in.** The gate was discharged towards the bottom plate, so the cascode's Vgs was VDD - vin, under its threshold, and gate and plate held each other up. The tracking bench showed it as a 0.25 LSB residual (ss_cold). The gate now discharges to vss.
- **Discharge midpoint collapsed while the gate was at 3.1 V,** putting 2.67 V across the long cascode (stress bench, ff_hot). The long channel moved to the lower discharge device and the cascode is minimum length.
- **Tracking bench drove the wrong bits.** Its converter copy took the MSB waveforms on the ports of bits 8 and 7 in the wrong order, so the n-side MSB never moved and the p-side bit 7 started the first frame at vrefp instead of vss, against the bench's own comment. The ports now follow the front end's order (the p-side MSB falls at edge 5, the n-side bit 7 rises at edge 6). After the fix the residual at the sampling edge reads 1.0e-6 LSB at ss_cold and 3.2e-6 LSB at ss_hot, and the held difference 0 LSB at both (signoff sim, track bench); before it the held difference read 0.00009 LSB.
- **False overstress in the stress bench.** Trapezoidal integration rang on small floating nodes and showed 3.1 to 3.96 V spikes (ff_hot). The stress bench integrates with Gear.
- **Discharge midpoint kicked over vdd by a faster on edge.** Once the benches drove the switches through the controller's own output buffer (an inv_4, not the bench's weaker stand-in), the falling on edge made onb rise in well under a nanosecond, and the discharge device's gate coupled the floating midpoint under the cascode from 1.66 V to 2.14 V while the gate was still boosted (stress bench, ff_hot). An nfet gate of about 5 fF (0.6/1 um) on the midpoint holds it at 1.61 V at worst. The switch gate now ramps in 33.4 ns at ss_cold (29.0 ns before) and the bootstrap's largest on-resistance rose from 175.3 to 175.9 ohm (switch bench, ss_cold).
- **Device stress above 1.98 V at ff_hot (open after three attempts).** With VDD at 1.98 V, any node that leaves the rails stresses a device whose gate sits on a rail. x dips to -0.12 V under the reset switches when sp falls at the start of tracking, a bottom plate is kicked to -0.086 V under its driver when a neighbouring bit falls, and sp follows the -25 mV input of the 1.25 V test under the hold switch's gate. The stress bench read 2.104 V (top_reset), 2.093 V (drivers), 2.054 V (bootstrap) and 2.012 V (hold_sw), with the preamplifier now on x (ff_hot).
  1. We drove the reset, hold and driver gates from two inverters on vrefp, so those gates swing to 1.2 V. top_reset fell to 1.994 V, the drivers to 2.003 V and hold_sw to 2.007 V; what remains there is the few-mV overshoot of the controller's vdd-level lines above the rail on the new inverters' inputs (stress bench, ff_hot). The reset switch is 6.5 um for 193 ohm at ss_cold with a 1.2 V gate, and the MSB driver's pull-down 2.5 um.
  2. The bootstrap's worst devices are its feed pair, whose gate is on (at vdd) over the boost capacitor's bottom plate, which follows the input and dips 40 mV further at turn-on while the plate pair floats. A 12 x 12 um anchor in place of 8 x 8 um brought the bootstrap from 2.054 V to 2.023 V, and x's lowest value is -0.130 V (stress bench, ff_hot).
  3. A PMOS cascode with its gate at vss under the feed's pull-up, and the feed's pull-down gate clamped to vdd less a threshold, left the feed pair under 1.98 V but raised the gate-discharge cascode to 2.087 V (stress bench, ff_hot, on a copy of the cell). We did not keep it.
  The stress row stays open at 2.023 V. Meeting 1.98 V on every device would need the vdd-level controls to enter through thick-oxide devices and a bootstrap whose feed devices follow the boosted gate, not on. The review of the level-down change found the same overshoot on the inverters' inputs in a bench of its own, 2.03 to 2.05 V with 15 to 30 fF routes (Design review, section Review of the level-down gate drives).
  4. On the whole-converter stress bench (Benches, below) the front end reads 2.053 V at ff_hot: the bootstrap's gate-discharge cascode 2.053 V (its midpoint sits near 1.06 V while the gate is boosted to 3.11 V), its feed pair 2.030 to 2.038 V (feed and the plate dip 38 mV under vss when trk rises), and the level-down inverters of the drivers, top_reset and hold_sw 2.007 to 2.025 V, whose inputs are the controller's lines: rst, holdb and pdrv8 overshoot vdd by 39 to 44 mV at their edges. A 20 kohm poly resistor and a 2/1 um nfet gate (18 fF) in front of each driver's level-down inverter brought its gates from 2.024 to 1.985 V (stress bench, ff_hot, on a copy of the driver). The residue, 5 mV, is the filtered overshoot; a filter strong enough to hold it under 1.98 V (about 2 ns) would delay every bit's switch by some 2 ns against the release delay's margin after the MSB step (Design review, case G1), so we did not keep it. The front end stays open at 2.053 V: its devices are listed in `signoff/pending` under the row stress_front_vmax.
- **Hold switch leakage with its gate at vrefp.** Off, the lvt hold switch now sits at Vsg = 0 rather than reverse-biased, and leaks 3.77 uA at ff_hot with sp at -25 mV (the review's bench). Through the 50 ohm source and the bootstrap that is at most 0.41 mV, about 0.2 LSB and mostly a gain error. We kept it and list it here.
- **MSB settling of 29.4 ns on the drawn core.** The extracted core puts 1.11 pF of wiring on bit 8 (the metal1 tracks and their vss shields), against the 154 fF we had estimated, and the 256-unit bit settled to 1/4 LSB in 29.4 ns at ss_cold against 25 ns (switch bench, extracted core). The driver rule now reads each MSB's wiring from the extracted netlist, which gives 2.5/20.5 um, and the bit settles in 17.9 ns at ss_cold (switch bench, extracted core).

## Core layout

- **Magic's capm.8 rule, 4400 errors on the first DRC run.** Magic grows a via2 cut by 0.04 um before it checks the cut's 0.1 um spacing to capm. We moved the via2 to 0.14 um from the capm; the plate extension is 0.405 um and the row pitch 3.75 um.
- **xp and xn did not match on the first extractions.** Ct_p read 10.8 fF above Ct_n, and each n unit coupled 0.0123 fF to xp against 0.0088 fF from each p unit to xn. The n tracks sat at the plate edge under the x strap where it crosses the column gap, and the p rows at both array edges faced the ring's vss strap while inner straps faced other x straps. Metal2 vss strips, metal2 shields between rows and metal4 guard lines brought the cross coupling to about 0.0001 fF a unit.
- **MSB weights 0.044 LSB apart between the sides.** The xp metal5 spine was one row longer than xn's, 1.8 fF. With equal spine tops the weights row fell from 0.027 to 0.0118 LSB, and slots and spine order that alternate sides column by column then equalised the bottom-net wiring of p and n (weights bench, tt).
- **Weights deck read 8.6e-5 LSB on an ideal array.** `set var = "$&vec"` keeps six digits; the results now stay as vectors.

## Crossings

Each block's shortest bench ran once, outside CI, at the crossings of the specification's ranges that the five corners do not reach: `make crossings` (`python3 -m camber.crossings switch_tb headroom` and `python3 -m camber.crossings latch_tb preamp_tb`, with the extracted core; the switch columns on the cells of the commit that added the latch's equalizer, the latch, preamplifier and headroom columns again on the cells of commit 8cbaff1, with the preamplifier's start-up and the latch's changes against device stress). Passives high is the slow end (resistance and capacitance high). Every figure is within its block budget of the architecture (the column heads), so no crossing became a row of its own; fs_hot, the crossing that the first corners missed, is a locked corner. These benches take one block at a time: the review of the latch's delay swept the comparator with the drawn array over five processes, both supply ends and both temperature ends, and found the MSB-step case of the Comparator notes at 1.98 V and -40 C. It is mended, and the row msb_step holds it at tt and fs_hot.

| crossing | process, supply, temperature, passives | bootstrap Ron max, ohm (<= 500) | reset Ron, ohm (<= 400) | reset leak, nA (<= 0.5) | hold tau, ns (<= 3) | MSB settle, ns (<= 25) | latch 3 mV, ns (<= 25) | preamp gain (>= 5) | tail, uA (<= 40) | off, uA (<= 0.2) | enable settle, ns (<= 800) | headroom gain min (>= 5) | margin min, mV (>= 0) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.62 V, -40 C, high | 175.9 | 192.8 | 0.0006003 | 1.394 | 17.89 | 7.234 | 12.74 | 34.64 | 4.094e-05 | 413.7 | 10.27 | 228.1 |
| sf_cold | sf, 1.62 V, -40 C, typical | 148.5 | 144.8 | 0.0006014 | 1.215 | 20.86 | 6.628 | 13.2 | 34.58 | 3.98e-05 | 327.4 | 10.47 | 184.7 |
| ff_hot_low | ff, 1.62 V, 85 C, low | 208.7 | 215.8 | 0.01233 | 0.8744 | 11.78 | 4.696 | 7.729 | 35.32 | 0.002722 | 271.7 | 7.069 | 156.3 |
| fs_hot | fs, 1.62 V, 85 C, high | 252.8 | 245.5 | 0.006882 | 1.313 | 19.37 | 5.572 | 7.561 | 35.34 | 0.004476 | 402.7 | 6.065 | 93.37 |
| ss_cold_high | ss, 1.98 V, -40 C, high | 148.9 | 192.8 | 0.0006002 | 1.394 | 17.75 | 3.563 | 9.501 | 35.28 | 5.8e-05 | 172 | 8.416 | 353.1 |
| ff_hot_slow_passives | ff, 1.98 V, 85 C, high | 177.3 | 215.8 | 0.01233 | 1.307 | 14.71 | 3.103 | 6.982 | 35.74 | 0.003724 | 255 | 6.587 | 165.1 |
| ss_cold_fast_passives | ss, 1.62 V, -40 C, low | 177.9 | 192.8 | 0.0006003 | 0.9326 | 14.56 | 6.969 | 12.74 | 34.64 | 4.094e-05 | 413.7 | 10.27 | 228.1 |

An earlier crossing run found the preamplifier's tail at 40.2 uA at ff, 1.98 V, 85 C with passives high; it is mended above (Comparator).

## Benches

- **Offset bench over the CPU budget.** At trtol=1 and reltol=1e-4, with three ramps of 72 edges in all and a lone latch beside the comparator, one sample took 62 s of CPU at ff_hot, and the row's 250 samples would have taken some 230 CPU minutes of a CI run that must stay under 200 (a CI run on a clean clone, stopped). The bench now finds the rising trip with a coarse ramp of 12 edges of 4 mV and a fine one of 0.25 mV, and leaves the latch's memory to the latch bench and the lone latch's offset out: with an 18-edge fine ramp, 16.5 s a sample at ff_hot and the same trip within the 0.25 mV step on the sample we compared (-1.125 against -1.1875 mV, seed 3, `python3 -m camber.run`).
- **Offset trips read before the latch evaluated.** With the latch's clock delay, the coarse ramp moves up to 1 mV between a clock edge and the evaluation, so a trip read at the edge lay above the fine ramp's range, and 8 of 250 samples printed no offset (a CI run on a clean clone, stopped). The bench now reads the ramp where the latch's resetb falls; 11 of 250 samples still found no trip (CI run of commit 290ac91), because the fine ramp started 4.25 mV under a trip read on a ramp that moves while x follows it through 300 ohm and 9.5 pF. The fine ramp now runs 26 edges from 6 mV under the coarse trip's edge, and the six failed samples we reran all found their trip (`python3 -m camber.run`, seeds 4, 9 and 12 at ss_hot, 16 and 20 at ff_hot, 33 at fs_hot).
- **Offset bench still over the CPU budget.** With the coarse and fine ramps, 38 edges a sample, the CI run of commit ec1f194 took 213.2 CPU minutes against 200, and the offset row's 250 samples, some 20 s each, were its largest share. The bench now searches for the trip as the converter does: from the third edge, each decision moves the input 16 mV against it, halving each edge, so 11 decisions bring the input within 0.016 mV of the trip, and the input is settled, not moving, when the latch evaluates. On seed 3 it agrees with the two ramps within their 0.125 mV half step at four corners (-1.512 against -1.453 mV at tt, -1.634 against -1.581 at ss_cold, -1.233 against -1.143 at ff_hot, -1.353 against -1.289 at fs_hot; `python3 -m camber.run`), and takes 5.8 to 8.6 s of CPU a sample against 14.8 to 16.9 s. The search, like the converter, decides with the last decision of either sign behind it, so the figure holds the latch's memory as the converter sees it. The CI run of commit 7d5c2fa took 142.5 CPU minutes, and read an offset of -4.59 to +4.82 mV over the five corners.
- **Wake bench with a bias better than the port allows (Design review, case V1).** The bench's bias rose with en, so the comparator was settled long before the first decision. The bench now steps the host's current from zero to its tolerance's low end, 8 uA, 0.8 us after en rises, at the synchroniser's worst and best phases, and 12 uA at the best phase; the clock runs high for 45 % of its period at the worst phase and 55 % at the best. Each run now holds two frames, and a first code more than 1 from the second frame's is wrong, which puts the first correct conversion a frame later, past the row's 2 us (see the note on the first frame after a late bias, under Controller and co-simulation). On the comparator of commit 109d53e it reads 2.6879 us at ss_cold, with first codes 512, 640 and 767 for inputs at codes 57, 512 and 966 at the worst phase (`signoff sim`, wake).
- **Stress bench of the front end alone (Design review, case V2).** The stress bench took the front end out of the converter with phases from ideal timing, and measured neither the comparator nor a wake. It now runs the whole converter with the controller, through a wake and two frames, -1.25 V in the first and +1.25 V in the second, at the bias's high end (12 uA) both with en and 0.8 us late, and takes |Vgs|, |Vgd| and |Vds| of every transistor of the bootstraps, hold_sw, top_reset, the 18 drivers, the preamplifier and the latch, 289 in all. On the cells of commit 109d53e it read 149 of 289 over 1.98 V at ff_hot: latch 2.649 V (55 of 60, worst the ramp sources), preamplifier 2.203 V (28 of 75, worst the tail units), bootstrap 2.053 V, drivers 2.025 V, top_reset 2.022 V, hold_sw 2.019 V, and x's lowest -0.116 V (`signoff sim`, stress, ff_hot).
- **Sign-off near its CPU budget again.** Clean-clone CI runs read 155.9 and 192.8 CPU minutes against 200, before the wake bench went to nine runs a corner. One corner of every bench, multiplied by its rows' corners, combinations, samples and faults, came to 147 CPU minutes of benches on this machine (`signoff sim`, user plus sys): the whole-converter runs 107 of them, wake alone 42 (half of it the rerun of fault abort_flag_kept_from_idle at five corners), the offset row's 250 samples 21, the track bench 3.3. A converter run took about 4 Newton iterations a timepoint with ngspice's default Sparse solver, and the track bench stepped at most 0.1 ns, its print step, as no maximum was given. The converter, abort, power and model block runs now use KLU, the abort bench a 2 ns maximum step (its figures unchanged at tt and ss_cold), the track bench KLU and a 2 ns step (98.7 to 16.7 s at ss_hot, both residuals within 3e-7 LSB of the 0.1 ns ones), and the offset bench searches 9 steps from 4 mV around the preamplifier's own offset instead of 11 from 16 mV around zero, to the same 0.016 mV (within 0.03 mV a sample over 10 samples at tt and ff_hot, 5.1 to 4.5 s a sample). KLU alone moved the powerdown current at ff_hot by -0.8 %, so that bench keeps the Sparse solver. The planted abort slip reran the wake row at five corners, 45 converter runs; the abort bench now reads its first code where the wake frame must have loaded it, so the slip moves abort_next to 346 LSB in one run at tt (signoff sim on a patched copy), where it had voided the run. The CI run of commit 8cbaff1 on a clean clone took 137.6 CPU minutes, with the stress bench's whole converter, the start-up row and msb_step_hot's two bias ends added.
- **Sign-off over its CPU budget with two-frame wake runs.** With the wake bench at two frames and 11 wake cycles the CI run of commit 525e3fd on a clean clone took 241.1 CPU minutes against 200 (`time bash .ci/run`, this machine). Sign-off runs eight jobs at once on eight cores, and each command bench kept up to six ngspice runs going beside them, so the load read 14 to 17; sixteen copies of one converter run on eight cores took 54 to 58 s of CPU each where eight copies took 38 to 42 s, the same as one alone. Under sign-off each bench now runs its ngspice runs one at a time (six outside sign-off, CAMBER_JOBS to choose), the converter runs stop 40 ns after the latest done their phase allows rather than 120 ns, and en rises at 75 ns rather than 200 ns, as the converter sleeps at its operating point until then and each nanosecond of a run costs about the same. The CI run of commit 0b2e5a3 took 146.8 CPU minutes and 22.6 minutes of wall time; every row read as in the run of commit 525e3fd but three: the comparator's stress 2.0461 V against 2.0482 V and x's lowest -0.1154 V against -0.1155 V at ff_hot, and the first frame's release margin 0.9871 (tt) against 0.9821 (ss_cold) of the second frame's.
- **A longer step flipped marginal decisions.** A 2 ns maximum step in the converter runs cut their iterations by a quarter and kept every code at tt, but at fs_hot the msb_step_hot bench read 966 for +1.1 V at 12 uA, where 0.25, 0.5, 1 and 1.5 ns steps read 965, and at 8 uA a 1 ns step read 57 and 966 at the two full-scale ends where 0.25 and 0.5 ns steps read 58 and 965, which took that combination's error from 0.515 to 0.0735 LSB (converter runs of that bench's deck, and signoff sim). The full-scale ends sit within a tenth of a code of a transition there, so the converter benches keep their 0.5 ns step.
- **Wake codes that follow round-off.** Before the host's bias settles, the first frame's decisions are taken by a comparator whose bias network is still leaving its floating state, so its codes follow the solver's round-off: at tt, best phase, 12 uA, -1.1 V, the first code read 57 with Sparse at 0.25, 0.5 and 2 ns steps and with KLU at 1 ns, 768 with KLU at 0.5 ns and 256 with KLU at 2 ns (converter runs of the wake bench's deck). The row's figure, the latest first correct conversion, stays where the late bias puts it (2.6877 us at tt, 2.6879 us at ss_cold, with Sparse at 0.5 ns and with KLU at 2 ns), but a single input whose first frame comes out right by chance can change. With the preamplifier's start-up the bias network no longer floats at the first decision, and every first code is exact (wake bench, five corners).
- **Wake phase check too loose.** The wake bench first required busy to lag en by 1.5 clocks, which the best phase also passes. busy rises three falling edges after en at the worst phase, so the check now asks for 2.5 clocks (wake bench, tt, 187 ns).
- **ngspice noise vector names.** ngspice names each device's noise vector with dots (`inoise_total.m.xmltail...`), and in `.control` `@m.xpre.$device.m...` does not substitute the variable while `@m.xpre.{$device}.m...` does.

## Controller and co-simulation

- **Benches drove and loaded the blocks with inverters of their own.** The tracking, switch and stress benches drove phases and bits through a two-inverter stand-in of 0.42/0.84 and 1/2 um at 0.15 um, while the controller's output buffer is 0.65/1 and 2.6/4 um at 0.18 um; the comparator benches and the converter's unused latch output were loaded with a 0.42/0.84 um inverter, while the controller's receiver on cmp is 0.65/1 um at 0.18 um. Each deck carried its own copy. The receiver and the buffer now live in one file of their own, which the co-simulation wrapper and every such bench include, so a bench drives and loads a block as the converter does. The stronger edge showed the discharge-midpoint kick above. With the receiver as its load the latch bench resolves 3 mV in 2.13 ns at ss_cold (2.11 ns before), and with the real buffer the 256-unit bit settles in 19.2 ns at ss_cold (19.1 ns before) (latch and switch benches, `python3 -m camber.run`, ss_cold).
- **First frame decided before a late bias settled.** With eight wake cycles the MSB's release came some 140 ns after a bias step at 0.8 us (en's best phase), when the latch's release delay, which runs on a mirror of ibias, took 26.4 ns against a settled frame's 22.5 to 22.8 ns: the equalizer let go 1.7 ns before the deciding rise instead of 5.3 ns, so the preamplifier had that long to amplify x before the latch decided, and the latch's own offset moved the MSB's trip (ss_hot, 8 uA, clock high 55 %, a converter run of the wake bench's deck). The wake row did not see it: it had no mismatch and took a first code within 11 of the ideal as correct. A mismatch sample read 511 in the first frame and 513 in the second at +6 mV, and the first frame's least release margin read 0.33 to 0.34 of the second's (signoff sim, wake_mismatch and wake at ss_hot, on a copy with eight cycles). The controller now counts 11 wake cycles, so the MSB's release comes 330 ns after such a step. The first frame's least margin is 0.9871 to 1.0018 of the second frame's over the five corners and three host conditions, every first code equals the second frame's, and the first done comes 1.8753 us after en at the worst phase; the mismatch samples read 515 and 513 in both frames, done 1.8176 us after en (CI run of commit 0b2e5a3). The gain at the MSB's decision is 5.49 against the second frame's 5.52 at ss_hot, 6.14 against 6.15 at fs_hot and 9.80 against 9.94 at ss_cold (probed converter runs, mid-scale, 8 uA, clock high 55 %).
- **Abort seen one cycle late.** Acting on the second synchroniser flop alone, an en fall just after edge 13 reached the controller only at edge 0, so that frame raised done on a decision made without bias. Start, abort and the fall of busy now use both synchroniser flops (en_s and en_meta). An en pulse shorter than about a cycle therefore starts no frame.
- **d_cosim hung on a 34-bit output vector.** ngspice 45's Icarus shim passes at most 32 bits a port. The wrapper has one input vector and two output vectors (drive and status), flat on the SPICE side.
- **Reset missed at time zero.** With rst_n low from the start, the asynchronous reset saw no edge and the outputs stayed unknown until the first clock. The testbench and the converter benches drive rst_n from low to high after the clock runs; the controller's port description asks the host for a reset pulse.

- **Power-down current 2.37 uA at ff_hot against 2 uA.** The controller's 22 output buffers and 4 input receivers were minimum-length inverters, and at ff_hot each leaked about 100 nA with en low (a leakage deck of one buffer at ff_hot). At 0.18 um the same inverter leaks 1.2 nA, and the powerdown bench reads 0.54 uA at ff_hot (signoff sim, powerdown bench). Wake at ss_cold and the static bench at ss_cold are unchanged.

- **An undriven en leaves the analog enable unknown.** The controller's reset test holds rst_n low and releases it with en and cmp each at 0, at 1 and undriven. With en undriven, aon (en or busy, which enables the preamplifier and the latch) is unknown at every check, while the other eight outputs are known (logic bench, `signoff sim`, 3 of 9 reset cases). The enable is combinational on purpose (design review, case R5), and no logic can make an undriven input known, so the host must drive en. The three cases stay in as listed misses, which the logic bench prints beside its failures.
- **The cocotb runner lost the bench's path.** The first logic run found no test module, because cocotb's runner builds the simulator's Python path from the caller's, over any path the bench passes it. The logic bench now puts the project and its case folder on its own path before it calls the runner. The eight cocotb cases pass, and the planted logic fault fails all eight (logic bench on a patched copy, 11 failures with the three reset cases).
- **Controller flow: a bound on en that cut aon's path.** The first routed controller read -16.23 ns of setup slack on en to aon: the 10 ns bound on the asynchronous inputs also covered aon, from which OpenSTA takes aon's 25 ns output delay. en and rst_n are now bounded to the registers only, and en to aon at 35 ns.
- **Controller flow: hold buffers from the setup uncertainty.** The 0.25 ns clock uncertainty also applied to hold and gave 51 hold buffers, 16 % of the area. Hold now has 0.05 ns, and the flow adds no hold buffer (setup slack 1.797 ns at the slow corner, hold 0.136 ns at the fast one, `make logic`).
- **Controller flow: DRC errors in four cells' GDS.** Magic found 28 licon.8a errors in the routed controller, two in each clkdlybuf4s15_1. Magic on every cell of the platform's and the kit's GDS found four cells that break licon.8a only in the platform's copy (a2111oi_0, buf_16, clkdlybuf4s15_1, clkdlybuf4s18_1). The flow does not use them, and Magic finds no error in the final GDS.

## Model

- **The array parse refused the extraction's substrate tie.** The extracted array holds a 1 mohm resistor from its untied substrate to ground and 1e15 ohm ties of floating nets, and the first fit at tt stopped on an unknown element. Resistors of 1 ohm or less now join their nets, those of 1 Gohm or more are left open, and any other refuses the netlist.
- **A planted slip crashed the model bench instead of moving its figure.** The drivers' run took each step's final value 61 ns after its edge. With the MSB's pull-down typed at a tenth of its width, the plate was still 0.149 V off there at tt, so the check of the array's steps against the drivers' run stopped the bench, which a fault run does not count as caught. The share of a step still to come is now measured against the rail, and steps are compared only where they and every earlier one have settled to 1e-3. The slip reads 17.22 dB at ss_hot (model bench on a patched copy, `signoff sim`).
- **The ramp's INL read the noise.** With 32 samples a code the histogram gave 0.31 LSB at tt, where the noise-free transitions of the same mismatch draw give 0.10 LSB. The ramp now has 128 samples a code and reads 0.19 LSB (`make inl`, tt).
- **Bits 3 to 1 settle slowly at ss_cold.** At the end of the low half bits 3, 2 and 1 have 2.0, 7.1 and 2.3 % of their step still to go (the model's drivers run at ss_cold, 10 ohm). Bit 2's plate rises almost linearly through its minimum-width pull-up. That is some 0.3 LSB at x, and it gives the model's INL of 0.42 LSB and DNL of 0.37 LSB there. It misses no row. The model reads x at the end of the low half and gives no credit for the latch's clock delay, so its settling is pessimistic.
- **The comparator's trip does not move with its common mode.** The trip searched at 0.14, 0.24, 0.34 and 0.44 V reads the same value within one 16 uV search step (-0.0118 mV at tt, +0.0125 mV at ss_hot). The model keeps the four points. Its noise is known at 0.14 and 0.3 V, from the noise bench's two common modes, and is held constant beyond them.
- **The preamplifier's input capacitance is smaller than the first estimate.** The model's AC probe reads 190.9 fF on each input at tt, against the 0.5 to 0.7 pF of the design review (section Review of the first circuits, F7). The tracking and stress benches carry the preamplifier itself, so their figures already hold the true load.
- **The model misses a compression of the ends at fs_hot.** In the CI run of commit 4c7edce the transistors gave 58 and 965 at -1.1 and +1.1 V at fs_hot, where the noise-free model and every other corner give 57 and 966, so the agree row reads 1 LSB there, at its limit. Both inputs lie two thirds of a code from the edge they crossed, so the full scale at fs_hot is some 0.15 % short of the model's, symmetric about mid-scale. The model takes the hold step's settling from hold_sw's on-resistance, not from a run of its own, and the hold switch's PMOS is slow at fs_hot; this is the first cause to look at. The static row, which removes gain, reads 0.325 LSB there.
- **Outside sign-off, the model fitted the schematic array.** In a clean clone `make sndr` read 60.45 dB at tt, where the model bench of the CI run read 60.19 dB at tt: with no extracted core in build/, the fit had taken the array's schematic, which carries no wiring capacitance. `make model`, `make sndr` and `make inl` now build and extract the core first, and the bench refuses to run outside sign-off without it. `make sndr` in the clean clone then read 60.19 dB.

## Sizing

- **Tables at the wrong drive for switches.** The gm/ID tables are taken in saturation, which says nothing of a switch's on-resistance. `make tables` also sweeps each device at 10 mV across the channel, and `make size` takes the switch and driver widths from that on-resistance table at ss_cold.
- **Driver settling after sizing.** `make size` halved the MSB driver from the hand-chosen 4/20 um to 1/13.5 um. The 256-unit bit now settles to 1/4 LSB in 19.1 ns at ss_cold against 25 ns (switch bench), and the overshoot it gave the other bottom plates fell, which lowered the drivers' worst stress from 2.16 V to 2.09 V (stress bench, ff_hot, before and after `make size`).
- **Pair mismatch from an area law.** `make size` first took the pair's width from one Pelgrom coefficient (10.9 mV um), which promised 1.15 mV of threshold sigma for 60/1.5 um. Seeded samples of the kit disagree: 1.65 mV over 48 seeds (1.92 mV over 24 seeds of a separate deck), because the kit's mismatch does not follow one area law over width and length. `make tables` now draws a mismatch table of pfet_01v8_lvt pairs over 48 seeds, and `make size` takes the narrowest pair under 1.73 mV, which leaves 1 mV rss of the preamplifier's 2 mV budget for the loads and sources. It is still 60/1.5 um. The offset bench reads a preamplifier-only sigma of 1.5 mV over the 50 samples of the CI run.
- **Load width from the wrong table.** The load rule read the pair's gm/ID from the 1 um table, not the pair's own 1.5 um one, and set a gain of 8. It gave 1.5 um loads, and the headroom bench at ff_hot then read a gain of 5.15 and a pair margin of 47 mV at x = 0.14 V. The rule now uses the 1.5 um table, and it takes the widest load that still gives a gain of 7 at tt, because the load's width also sets the pair's drain headroom. That gives 2 um again (gain 5.41 and 74 mV margin at ff_hot, headroom bench).
- **Latch pair from an area law, and a copy in the noise bench.** The latch's input pair and tail were typed into the cell rather than taken from a table, the pair as 5/1 um from an area law, and the noise bench carried its own copy of those four sizes, which nothing kept in step. `make tables` now draws a second mismatch table, of pfet_01v8_lvt pairs at l = 1 um over the same 48 seeds, and `make size` sizes the latch: the narrowest pair from which every wider one stays under 7 mV (4/1 um, 6.06 mV; the table is not monotonic, 3 um reads 9.64 mV and 6 um 6.65 mV), and a tail whose drop at ss_cold is a tenth of the pair's overdrive (4.5 um, from 4). The preamplifier's pair is chosen by the same rule and stays 60/1.5 um. `make size` also writes the noise bench's copy, and a unit test fails when the copy and the cell differ. After the change the latch bench at ss_cold resolves 3 mV in 2.11 ns (2.02 ns before), the offset bench at tt reads a latch-only sigma of 5.69 mV and a total of -5.12 to +5.12 mV at 3 sigma over 50 samples (signoff sim before the CI run; the clean-clone CI run of the tracking-bench commit read the same: 5.70 mV latch-only, -5.12 to +5.12 mV total, 0.212 mV noise, 0.38 LSB), the noise bench at ss_hot 0.212 mV, and the static bench at tt is unchanged at 0.38 LSB.
