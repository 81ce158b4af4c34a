# camber-sar

camber-sar is a 10-bit, 1 MS/s fully differential SAR ADC hard IP on SKY130 (sky130_fd_pr 1.8 V devices) for the housekeeping channel of a power-management chip. It samples on a separate bootstrapped sampling capacitor, converts with switchback capacitor switching on a unit array of cap_mim_m3_1 capacitors, and decides with a power-gated preamplifier and a StrongARM latch, which shorts the preamplifier's outputs from its decision until the array has settled, under a synchronous 16-cycle controller. It converts in short bursts and sleeps between them. It ports the switchback design of the published 90 nm, 1.0 V converter to SKY130's 1.8 V devices.

```
 vinp -50R-[bootstrap]-sp--||Cs 496u||--+-- xp --+
           [hold_sw] sp,sn -> vrefp    |         |     +--------+    +-------+
           [top_reset] xp,xn -> vss ---+         +---->| preamp |--->| latch |--> cmp
           DAC 256..1 u + dummy -------+         +---->| (aon)  |--->| (clk) |     |
             bottoms <- [driver x9] <- pdrv[8:0] |     +--------+    +-------+     v
 vinn ... mirror image: sn, xn, ndrv[8:0] -------+                        [sar_ctrl, 16 MHz]
 vrefp 1.2 V: drivers and hold_sw                    code[9:0], done, busy <------+
```

## Results

The table holds the specification's rows as `signoff run signoff/camber-sar.toml` judges them. The static and convert rows, and every bench that simulates the whole converter, are judged on the drawn and extracted core (`make core`: the capacitor array with its wiring capacitance); the other blocks are simulated from their SPICE netlists with estimated wire loads (signoff prints "on the schematic" for every row in which some block is a schematic). The sndr and inl rows come from the Python model, fitted at each corner from block runs inside its own bench, and the agree row from the same fit inside the static bench. The logic row counts the failed cases of the controller's cocotb bench and Icarus reset test, and the setup, hold and drc rows come from the stock OpenROAD flow. Every row has a figure. The three stress rows miss and stand in `signoff/pending`: 140 of the 302 transistors of the analog blocks pass 1.98 V at ff_hot by up to 73 mV, each by the overshoot of a logic node or of a controller's line at its edges (design notes).

Figures of the CI run of commit 0b2e5a3 on a clean clone (2026-12-26, `.ci/run`, 8 cores), copied from its `spec/table.md`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole converter at the typical corner: sixteen DC inputs across full scale, each side of the mid-scale and quarter-scale carries among them, worst error after offset and gain removal (1 LSB = 2.34 mV) | at most 1 | 0.4216 | LSB | tt | 0.4216 | 0.4216 | met on the schematic |
| six DC inputs across full scale, worst error after offset and gain removal, extracted core (1 LSB = 2.34 mV) | at most 1 | 0.3837 | LSB | tt | 0.325 | 0.3837 | met on the schematic |
| end of the first correct conversion after enable | at most 2 | 1.8753 | us | tt | 1.8751 | 1.8753 | met on the schematic |
| three mid-scale codes with Vrefp through 200 ohm against 10 ohm, no buffer | at most 1 | 0 | LSB | ss_hot | 0 | 0 | met on the schematic |
| analog supply plus reference power at 1 MS/s | at most 300 | 131.29 | uW | tt | 131.29 | 131.29 | met on the schematic |
| comparator input-referred noise: preamplifier .noise plus latch noise over preamplifier gain | at most 0.6 | 0.16842 | mV | ss_hot | 0.16842 | 0.16842 | met on the schematic |
| comparator offset, mean plus and minus three sigma over fixed-seed mismatch, no trim | at least -12, at most 12 | 5.52 | mV | ss_hot, 3sigma of 50 samples | -4.6819 | 5.52 | met on the schematic |
| model SNDR near 490 kHz with capacitor mismatch, kT/C, switch resistance, comparator noise and offset, reference settling | at least 55 | 59.917 | dB | ff_hot | 59.917 | 60.457 | met on the schematic |
| noise-free model codes against the transistors on the six DC inputs | at most 1 | 1 | LSB | fs_hot | 0 | 1 | met on the schematic |
| failed cases of the controller's cocotb bench and Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed controller at 16 MHz, over the flow's slow and fast corners | at least 0 | 2.431 | ns | tt | 2.431 | 2.431 | met |
| worst hold slack of the routed controller, over the flow's slow and fast corners | at least 0 | 0.1351 | ns | tt | 0.1351 | 0.1351 | met |
| DRC errors in the controller's final GDS | at most 0 | 0 |  | tt | 0 | 0 | met |
| model INL from the ramp record | at most 1 | 0.427 | LSB | ss_cold | 0.1697 | 0.427 | met on the schematic (stretch) |
| analog supply current with the converter disabled | at most 2 | 0.52563 | uA | ff_hot | 0.52563 | 0.52563 | met on the schematic (stretch) |
| controller power from the flow at 16 MHz (not part of the 300 uW row) | no limit | 82.769 | uW | tt | 82.769 | 82.769 | measured (stretch) |

The project's own rows (the design review's guards, `signoff/camber-sar.toml`) in the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| preamplifier differential gain, lower of the two ends of the conversion common mode (x at 0.14 and 0.44 V) | at least 5 | 6.0651 |  | fs_hot | 6.0651 | 10.271 | met on the schematic |
| smallest Vds - Vdsat of every preamplifier device at both ends of the conversion common mode | at least 0 | 93.374 | mV | fs_hot | 93.374 | 247.06 | met on the schematic |
| x's residual at the sampling edge after a full-scale step, against a copy that tracked for 1.2 us (LSB at x) | at most 0.25 | 1.002e-06 | LSB | ss_hot | 7.2942e-07 | 1.002e-06 | met on the schematic |
| held difference after the hold switch closes, same step and copy (LSB at x) | at most 0.25 | 0.00081194 | LSB | ss_hot | 0.00018015 | 0.00081194 | met on the schematic |
| done pulses of a frame in which en falls after edge 5 and rises again before edge 12 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| done pulses of a frame in which en falls 10 ns after edge 13 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| code of the first frame after the cut against the first frame before it, same input | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| largest \|Vgs\|, \|Vgd\| or \|Vds\| of every device of every analog block, whole converter through a wake, two frames with -1.25 then +1.25 V in, a sleep and a second wake; bias 12 uA with en and kept through the sleep, or 0.8 us late and stopped with en | at most 1.98 | 2.053 | V | ff_hot | 2.053 | 2.053 | missed on the schematic |
| the same for the bootstraps, hold_sw, top_reset and the 18 drivers | at most 1.98 | 2.053 | V | ff_hot | 2.053 | 2.053 | missed on the schematic |
| the same for the preamplifier and the latch | at most 1.98 | 2.0461 | V | ff_hot | 2.0461 | 2.0461 | missed on the schematic |
| lowest x over the same runs (junctions stay off) | at least -0.3 | -0.1154 | V | ff_hot | -0.1154 | -0.1154 | met on the schematic |
| the preamplifier's start-up loop with the host's bias absent: last time ibias is 5 mV or more from its held level, after en rises | at most 800 | 596.52 | ns | ss_hot | 356.19 | 596.52 | met on the schematic |
| least time from the equalizer's release to the deciding rise over the first frame's decisions, over that of the run's second frame; en at both phases, clock high 45 and 55 %, 8 and 12 uA stepped on 0.8 us after en | at least 0.9 | 0.9871 |  | tt | 0.9871 | 0.9967 | met on the schematic |
| end of the first correct conversion after enable on two mismatch samples: +6 mV in, en at the best phase, clock high 55 %, 8 uA stepped on 0.8 us after en | at most 2 | 1.8176 | us | ss_hot sample 1 | 1.8176 | 1.8176 | met on the schematic |
| violations the detailed router left in the routed controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| nets of the routed controller that break the antenna rule | at most 0 | 0 |  | tt | 0 | 0 | met |
| slew violations of the routed controller, slow and fast corners | at most 0 | 0 |  | tt | 0 | 0 | met |
| capacitance violations of the routed controller, slow and fast corners | at most 0 | 0 |  | tt | 0 | 0 | met |
| fanout violations of the routed controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| the whole converter at 1.98 V and -40 C: full-scale ends and the codes 1.5 LSB inside the quarter-scale carries, worst error after offset and gain removal, extracted core (1 LSB = 2.34 mV) | at most 1 | 0.0733 | LSB | tt temp=-40 vdd=1.98 | 0.0733 | 0.0733 | met on the schematic |
| the whole converter: full-scale ends and the codes half an LSB inside the quarter-scale carries, worst error after offset and gain removal, extracted core (1 LSB = 2.34 mV) | at most 1 | 0.515 | LSB | fs_hot ibias_scale=0.8 | 0.0735 | 0.515 | met on the schematic |

The drawn core, `signoff run signoff/cdac.toml` in the same run: DRC and LVS (Magic, netgen) and C-only extraction pass, and the worst bit weight of the extracted array against the binary ratio is 0.0167 LSB (at most 0.25). The array with its dummy ring is 169.7 x 215.6 um (36586 um^2).

![the drawn capacitor array](doc/cdac_layout.png)

## Use

On a fresh machine with the tools below:

```
make sim                 # the whole converter at tt, 1.8 V, 27 C; CORNER=ss VDD=1.62 TEMP=-40 for others
make test                # unit tests, the controller's testbench, then signoff run and the pending list
```

`make sim` draws and extracts the core if it is not built, then runs the transistor-level converter on the extracted core with the controller co-simulated (ngspice d_cosim on Icarus) and prints the codes of the first three conversions for six inputs beside their ideal codes. A corner, supply or temperature outside the specification's range stops it with a message before anything runs.

Other targets: `make core` (draws the capacitor array with gdstk, then Magic DRC, C-only extraction into build/extracted, and netgen LVS through `signoff`; `make core-plot` redraws doc/cdac_layout.png), `make crossings` (each block's shortest bench at the crossings of the specification's ranges; names of benches as arguments: `python3 -m camber.crossings latch_tb`), `make tables` (gm/ID, fT, delay and on-resistance tables of the kit's devices, and seeded mismatch tables of the preamplifier's and the latch's input pairs, in build/), `make size` (writes the sizes that follow from those tables into the cells, and into the noise bench's copy of the latch's input pair), `make cdac` (types out the unit array), `make review` (the design review's guard runs), `make ctrl-test` (the controller's Icarus testbench).

The model and the controller have targets of their own:

```
make model               # fit the model at one corner (CORNER=, as make sim) and print each parameter beside its block run
make sndr                # 8192-point model record at 489.9 kHz: SNDR, SFDR, ENOB and doc/spectrum.png
make inl                 # model ramp record: INL, DNL and doc/inl.png
make logic               # the controller through the stock OpenROAD flow on sky130hd at 16 MHz, into build/flow
make logic-test          # the controller's cocotb cases around the model and its Icarus reset test
make datasheet           # doc/datasheet.md from the figures of the last signoff run in build/signoff
```

`make logic` runs the flow with the Liberty corners ss at 1.60 V and -40 C and ff at 1.95 V and -40 C and a 5 % derate. OpenSTA then reads the routed design with its extracted parasitics at both corners, Magic checks the final GDS with the kit's deck, and power is reported at the typical corner. `make logic-plot` redraws doc/controller_layout.png. The flow's own `lvs` target is not run: KLayout stops reading the platform's CDL at macro_sparecell, where it takes the '/' before the cell name in its calls for a seventh pin of conb_1. The routed controller therefore has no LVS. `make datasheet DATASHEET_RUN="..."` names the run that the figures come from.

## Ports

| port | dir | description |
|---|---|---|
| vinp, vinn | in | input, ±1.2 V differential at 0.6 V common mode, from 50 ohm |
| vrefp | in | 1.2 V reference; Vrefn is vss. It must be up before en rises: the reset, hold and driver gates swing to vrefp and have no drive under about 1 V |
| ibias | in | 10 uA +-20 % (8 to 12 uA) into the comparator's NMOS diode, settled at most 0.8 us after en rises; before that it may be anywhere from zero up. It biases the preamplifier and, mirrored in the latch, times the equalizer's release after each clock fall. The host must keep it on while en or busy is high; it may stop when both are low, and the pin is tied to vss inside while the converter sleeps. From en's rise until the bias comes, the preamplifier's start-up holds the pin some 0.1 V under its operating voltage, and lets go once the bias lifts it |
| clk | in | 16 MHz, high for 45 to 55 % of the period, one conversion every 16 cycles |
| rst_n | in | asynchronous reset of the controller, active low; the host pulses it low with the clock running |
| en | in | enable; busy rises at the second or third clock fall after en, and the first frame after en tracks for 11 cycles more than the others, so that its decisions come with the host's bias settled, and its done comes 29 to 30 cycles (1.81 to 1.88 us) after en. A conversion frame in which en falls ends without done. It must be driven: the analog blocks' enable is en or busy, unknown while en floats |
| code[9:0] | out | offset binary, 1023 at positive full scale; loaded only with done and held through sleep |
| done | out | high for one clock cycle when code holds a new conversion |
| busy | out | high from the synchronised en until the end of the last frame |
| vdd, vss | supply | 1.62 to 1.98 V |

## Tools

ngspice 45 with XSPICE d_cosim and its Icarus shim (ivlng.vpi), Icarus Verilog 13, Yosys with read_slang, Magic, netgen and KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (sky130hd), Python 3 with NumPy, gdstk, matplotlib, pytest and cocotb 2.1, GNU make, and the sky130A PDK under `$PDK_ROOT`. The project's sign-off is `signoff`, a tool the project needs but does not contain: `make test` runs `signoff run signoff/cdac.toml` and `signoff run signoff/camber-sar.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`. CI (`.ci/run`) installs what is missing, checks for every tool it calls, builds the controller for co-simulation and runs `make test`.

The CI run of commit 0b2e5a3 on a clean clone (2026-12-26) took 22.6 minutes (1358 s) of wall time on 8 cores and 146.8 minutes (8628 s user, 181 s sys) of CPU time (user plus sys, `time bash .ci/run`), within the 150 CPU minutes that leave room for the drawn comparator and front end, and within the project's budget of 200, which a 2-core machine of 120 minutes needs, with a fifth to spare. On the same machine the run of commit 525e3fd, whose benches still kept up to six ngspice runs going beside sign-off's eight jobs, read 241.1 (design notes, Benches). Earlier clean-clone runs on other machines read 137.6 (commit 8cbaff1), 155.9 (commit 109d53e) and 192.8; this machine runs the power bench in 167 s where the table of commit 8cbaff1 gave 139 s, so machines differ by a quarter or more. The controller's flow inside it took 129.5 s of wall time and 125.0 s of CPU (the flow bench's own flow_wall_s and flow_cpu_s).

Time of each bench in the same run: sign-off runs at most eight jobs at once (a bench at one corner, sample or `at` combination) on the eight cores, and each job its ngspice runs one at a time, so a job's wall time, from its deck or header to its log, stands for its CPU. The minutes sum the jobs of a bench and of the planted faults aimed at it; their sum, 150.0 minutes, lies a little over the run's CPU, as it also counts each job's start and file waits, and leaves the builds, the unit tests, the controller's testbench and the array's configuration out.

| bench | one run | s at one corner | runs in `signoff run` | minutes |
|---|---|---|---|---|
| wake | three inputs under three host conditions, two frames each | 441.4 (tt) | 5 corners | 36.0 |
| static | six inputs, two frames each, and the model's block runs for the agree row | 349.2 (tt) | 5 corners | 28.6 |
| offset | one mismatch sample, a 9-step trip search | 5.5 (the mean of 250 samples) | 5 corners x 50 samples | 23.1 |
| convert | sixteen inputs, two frames each | 821.3 (tt) | tt | 13.7 |
| msb_step_hot | four inputs, two frames each | 174.2 (ss_hot, 8 uA) | 2 corners x 2 bias scales | 12.0 |
| model | block runs, fit, 8192-point and ramp records | 66.5 (tt) | 5 corners, and 5 for the sndr fault (6.2 minutes) | 11.8 |
| msb_step | four inputs, two frames each | 215.6 (tt, 1.98 V, -40 C) | 2 corners | 7.2 |
| reference | three inputs at 10 and at 200 ohm | 279.8 (ss_hot) | ss_hot | 4.7 |
| power | eight frames after wake | 166.6 (tt) | tt | 2.8 |
| stress | two whole-converter runs of 3.7 us | 135.9 (ff_hot) | ff_hot | 2.3 |
| flow | the controller through the stock flow | 129.6 | once | 2.2 |
| abort | one 6.1 us run | 60.3 (tt) | tt, and 1 for the abort fault | 2.1 |
| wake_mismatch | one input at the best phase, 8 uA, two frames | 45.0 (ss_hot, sample 1) | ss_hot x 2 samples | 1.4 |
| track | two front-end copies | 19.1 (ss_hot) | 2 corners | 0.6 |
| startup | preamplifier and latch, 3.1 us | 6.2 (tt) | 5 corners | 0.6 |
| noise | .noise and the latch's terms | 20.5 (ss_hot) | ss_hot | 0.3 |
| powerdown | en low, clock running | 20.6 (ff_hot) | ff_hot | 0.3 |
| headroom | operating points at both common-mode ends | 1.5 (tt) | 5 corners, and 5 for the pair fault | 0.2 |
| logic | cocotb cases and the Icarus reset test | 3.9 | once, and 1 for the logic fault | 0.1 |

## Documents

- `doc/design-notes.md`: the design failures we met, each with its cause, its fix and the run that showed it, and the table of the crossing runs
- `doc/design_review.rst`: every case of the design reviews, with its severity, fix, covering run, figure and status
