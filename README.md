# camber-sar

camber-sar is a 10-bit, 1 MS/s fully differential SAR ADC hard IP on SKY130 (sky130_fd_pr 1.8 V devices) for the housekeeping channel of a power-management chip. It samples on a separate bootstrapped sampling capacitor, converts with switchback capacitor switching on a unit array of cap_mim_m3_1 capacitors, and decides with a power-gated preamplifier and a StrongARM latch under a synchronous 16-cycle controller. It converts in short bursts and sleeps between them. It ports the switchback design of the published 90 nm, 1.0 V converter to SKY130's 1.8 V devices.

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

The table holds the specification's rows as `signoff run signoff/camber-sar.toml` judges them. Every transistor figure is from the schematic core with estimated wire loads: the core is not drawn yet. Rows without a figure are not built yet and stand in `signoff/pending`.

Figures of the last CI run on a clean clone (2026-12-24, `.ci/run`, 8 cores), copied from its `spec/table.md`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| six DC inputs across full scale, worst error after offset and gain removal, extracted core (1 LSB = 2.34 mV) | at most 1 | 0.3837 | LSB | tt | 0.3837 | 0.3837 | met on the schematic |
| end of the first correct conversion after enable | at most 2 | 1.6674 | us | ss_cold | 1.6672 | 1.6674 | met on the schematic |
| three mid-scale codes with Vrefp through 200 ohm against 10 ohm, no buffer | at most 1 | 1 | LSB | ss_hot | 1 | 1 | met on the schematic |
| analog supply plus reference power at 1 MS/s | at most 300 | 109.72 | uW | tt | 109.72 | 109.72 | met on the schematic |
| comparator input-referred noise: preamplifier .noise plus latch noise over preamplifier gain | at most 0.6 | 0.21233 | mV | ss_hot | 0.21233 | 0.21233 | met on the schematic |
| comparator offset, mean plus and minus three sigma over fixed-seed mismatch, no trim | at least -12, at most 12 | -5.2753 | mV | tt, 3sigma of 50 samples | -5.2753 | 5.1886 | met on the schematic |
| model SNDR near 490 kHz with capacitor mismatch, kT/C, switch resistance, comparator noise and offset, reference settling | at least 55 |  | dB |  |  |  | not measured |
| noise-free model codes against the transistors on the six DC inputs | at most 1 |  | LSB |  |  |  | not measured |
| failed cases of the controller's cocotb bench and Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed controller at 16 MHz, over the flow's slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed controller, over the flow's slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| DRC errors in the controller's final GDS | at most 0 |  |  |  |  |  | not measured |
| model INL from the ramp record | at most 1 |  | LSB |  |  |  | not measured (stretch) |
| analog supply current with the converter disabled | at most 2 | 0.53743 | uA | ff_hot | 0.53743 | 0.53743 | met on the schematic (stretch) |
| controller power from the flow at 16 MHz (not part of the 300 uW row) | no limit |  | uW |  |  |  | not measured (stretch) |

The reference row's 1 LSB comes from its 0 mV input, which lies on the 511 to 512 transition: 511 through 10 ohm and 512 through 200 ohm in this run; the -100 mV and +100 mV inputs give the same code through both (470 and 553). The run before the latch was resized read 0 LSB on all three.

## Use

On a fresh machine with the tools below:

```
make sim                 # the whole converter at tt, 1.8 V, 27 C; CORNER=ss VDD=1.62 TEMP=-40 for others
make test                # unit tests, the controller's testbench, then signoff run and the pending list
```

`make sim` runs the transistor-level converter with the controller co-simulated (ngspice d_cosim on Icarus) and prints the codes of the first three conversions for six inputs beside their ideal codes. A corner, supply or temperature outside the specification's range stops it with a message before anything runs.

Other targets: `make tables` (gm/ID, fT, delay and on-resistance tables of the kit's devices, and seeded mismatch tables of the preamplifier's and the latch's input pairs, in build/), `make size` (writes the sizes that follow from those tables into the cells, and into the noise bench's copy of the latch's input pair), `make cdac` (types out the unit array), `make review` (the design review's guard runs), `make ctrl-test` (the controller's Icarus testbench).

## Ports

| port | dir | description |
|---|---|---|
| vinp, vinn | in | input, ±1.2 V differential at 0.6 V common mode, from 50 ohm |
| vrefp | in | 1.2 V reference; Vrefn is vss |
| ibias | in | 10 uA into the preamplifier's NMOS diode. The host must keep it on while en or busy is high; it may stop when both are low, and the pin is tied to vss inside while the converter sleeps |
| clk | in | 16 MHz, one conversion every 16 cycles |
| rst_n | in | asynchronous reset of the controller, active low; the host pulses it low with the clock running |
| en | in | enable; a conversion frame in which en falls ends without done |
| code[9:0] | out | offset binary, 1023 at positive full scale; loaded only with done and held through sleep |
| done | out | high for one clock cycle when code holds a new conversion |
| busy | out | high from the synchronised en until the end of the last frame |
| vdd, vss | supply | 1.62 to 1.98 V |

## Tools

ngspice 45 with XSPICE d_cosim and its Icarus shim (ivlng.vpi), Icarus Verilog 13, Yosys with read_slang, Python 3 with NumPy, GNU make, and the sky130A PDK under `$PDK_ROOT`. The project's sign-off is `signoff`, a tool the project needs but does not contain: `make test` runs `signoff run signoff/camber-sar.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`. CI (`.ci/run`) installs what is missing, builds the controller for co-simulation and runs `make test`.

The last CI run took 388 s of wall time on 8 cores: the spec check 330 s and the planted fault 55 s. Its slowest bench run was wake at ff_hot, 183 s from the first to the last file of its run folder, with the other benches running beside it.

## Documents

- `docs/design-notes.md`: design failures met, with cause and fix
- `docs/review.md`: the design review's findings with their guard runs and figures
- `doc/design_review.rst`: the review's cases, severities and fixes
