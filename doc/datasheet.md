# camber-sar datasheet

Written by `make datasheet` (camber/datasheet.py) from the figures of the CI run of commit 0b2e5a3 on a clean clone (2026-12-26). Each figure says whether it comes from the model, the schematic or the extracted layout.

camber-sar is a 10-bit, 1 MS/s fully differential SAR ADC hard IP on SKY130 for the housekeeping channel of a power-management chip. It converts rail, current-sense and die-temperature voltages in short bursts and sleeps between them. Its capacitor array uses switchback switching: the MSB's bottom plates are precharged to Vrefp while tracking, the first decision switches nothing, and each later decision switches one capacitor on one side, so the comparator's common mode falls once and climbs back. A synchronous controller runs each conversion in 16 cycles of a 16 MHz clock.

## Ports

| port | kind | function |
|---|---|---|
| vinp, vinn | analog in | input, +-1.2 V differential at 0.6 V common mode, through the source's 50 ohm |
| vrefp | analog in | reference, 1.2 V; Vrefn is vss |
| ibias | analog in | 10 uA +-20 % into the cell, settled at most 0.8 us after en rises and on while en or busy is high |
| clk | digital in | 16 MHz, high for 45 to 55 % of the period, 16 cycles a conversion |
| rst_n | digital in | asynchronous reset, low active |
| en | digital in | enable, synchronised inside; a frame in which en falls ends without done, and code keeps its last value; must be driven, as the analog blocks' enable is en or busy |
| code[9:0] | digital out | result, offset binary, held until the next done |
| done | digital out | one cycle high when code is new |
| busy | digital out | high while frames run; keep the bias on while it is high |
| vdd, vss | supply | 1.62 to 1.98 V |

en is synchronised in two clock cycles, and busy rises at the second or third falling edge after en. The first frame after en tracks for 11 cycles more than the others, so that its decisions come with the host's bias settled even where it arrives 0.8 us after en, and its done comes 29 to 30 cycles (1.81 to 1.88 us) after en; each later frame takes 16 cycles.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference vrefp |  | 1.2 |  | V |
| bias current | 8 | 10 | 12 | uA |
| bias settled after en rises |  |  | 0.8 | us |
| clock high, share of the period | 45 | 50 | 55 | % |
| clock |  | 16 |  | MHz |
| conversion rate |  | 1 |  | MS/s |
| input range, differential | -1.2 |  | 1.2 | V |
| input common mode |  | 0.6 |  | V |

The corners judged are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 85 C) and fs_hot (1.62 V, 85 C), with the passives high at the slow corners and low at the fast one.

## Results

The specification's rows, as signoff judged them in the CI run of commit 0b2e5a3 on a clean clone (2026-12-26). Worst is over every corner the row names; "extracted core" means the capacitor array is the C-only extraction of its layout and the other blocks are transistor schematics with estimated wire loads.

| row | limit | worst | unit | where | from | status |
|---|---|---|---|---|---|---|
| convert | at most 1 | 0.4216 | LSB | tt | transistors, extracted core | met |
| static | at most 1 | 0.3837 | LSB | tt | transistors, extracted core | met |
| wake | at most 2 | 1.875 | us | tt | transistors, extracted core | met |
| reference | at most 1 | 0 | LSB | ss_hot | transistors, extracted core | met |
| power | at most 300 | 131.3 | uW | tt | transistors, extracted core | met |
| noise | at most 0.6 | 0.1684 | mV | ss_hot | transistors, schematic (.noise estimate) | met |
| offset | -12 to 12 | 5.52 | mV | ss_hot, 3sigma of 50 samples | transistors, schematic | met |
| sndr | at least 55 | 59.92 | dB | ff_hot | model | met |
| agree | at most 1 | 1 | LSB | fs_hot | model against transistors, extracted core | met |
| logic | at most 0 | 0 |  | tt | RTL (cocotb and Icarus) | met |
| setup | at least 0 | 2.431 | ns | tt | routed controller (OpenROAD) | met |
| hold | at least 0 | 0.1351 | ns | tt | routed controller (OpenROAD) | met |
| drc | at most 0 | 0 |  | tt | routed controller (OpenROAD) | met |
| inl | at most 1 | 0.427 | LSB | ss_cold | model | met (stretch) |
| powerdown | at most 2 | 0.5256 | uA | ff_hot | transistors, extracted core | met (stretch) |
| logic_power | measured | 82.77 | uW | tt | routed controller (OpenROAD) | measured (stretch) |

## Power

| part | uW | from |
|---|---|---|
| analog supply (preamplifier and its bias, latch, bootstrapped switches) | 114.6 | power bench, tt, extracted core |
| reference (precharge, the drivers' switching, hold switch) | 16.6 | power bench, tt, extracted core |
| analog total (the specification's 300 uW row) | 131.3 | power bench, tt, extracted core |
| controller at 16 MHz | 82.8 | flow bench, routed controller |

## Area

| block | um2 | from |
|---|---|---|
| capacitor array (core) | 36586 | layout, as LVS matched it (signoff/cdac.toml) |
| switches, drivers, preamplifier, latch | 2400 | estimate, 60 x 40 um (architecture's budget) |
| controller | 5608 | routed controller (OpenROAD) |

## Transfer, spectrum and linearity

![transfer](transfer.png)

Error of the six static inputs after the offset and gain fit, at each corner, transistors with the extracted core (CI run of commit 0b2e5a3 on a clean clone (2026-12-26)).

| corner | SNDR (dB) | SFDR (dB) | ENOB | INL (LSB) | DNL (LSB) |
|---|---|---|---|---|---|
| tt | 60.41 | 82.57 | 9.74 | 0.17 | 0.13 |
| ss_hot | 60.46 | 81.86 | 9.75 | 0.17 | 0.13 |
| ss_cold | 60.45 | 81.88 | 9.75 | 0.43 | 0.38 |
| ff_hot | 59.92 | 81.38 | 9.66 | 0.18 | 0.15 |
| fs_hot | 60.12 | 82.90 | 9.69 | 0.19 | 0.13 |

Model, fitted at each corner from block runs inside the model bench (CI run of commit 0b2e5a3 on a clean clone (2026-12-26)).

![spectrum](spectrum.png)

Model spectrum of an 8192-point record at 489.9 kHz (`make sndr`).

![INL and DNL](inl.png)

Model INL and DNL from a ramp record (`make inl`).

![core layout](cdac_layout.png)

The capacitor array (`make core`).

![controller layout](controller_layout.png)

The routed controller (`make logic`).

## Changes from the published design

The switching sequence is that of the published 90 nm, 1.0 V converter ("Low Power High Speed SAR ADCs Using Power Efficient Switchback Switching Method", section 2.1 and Fig. 3). What changed, and why:

- MIM capacitors (cap_mim_m3_1) in place of metal-oxide-metal capacitors: the kit characterises the MIM capacitor's matching, so the array's mismatch is drawn unit by unit in the benches and the model. The 2 x 2 um unit, about 9.2 fF, keeps each unit's mismatch near 0.22 % and kT/C on the 9.5 pF of each side's top plate near 0.03 LSB, which leaves the noise budget to the comparator.
- a synchronous 16-cycle controller in place of the asynchronous loop: the housekeeping channel runs at 1 MS/s from the chip's 16 MHz clock, so one synthesisable state machine on sky130_fd_sc_hd times every phase from one edge and goes through the stock flow; the asynchronous loop's speed is not needed.
- the preamplifier is power-gated: the channel converts in short bursts and sleeps between them; the preamplifier's static current is most of the analog power, so it and its bias run only while en or busy is high.
- the 1.8 V supply: SKY130's core devices run at 1.8 V, and the reference is 1.2 V. With the input past full scale the front end passes the devices' 1.98 V limit at ff_hot, as the open items give.
- bottom-plate sampling on a separate Cs with x near ground: the array's top plates are reset to vss and released before the input switch opens, so the sampling instant's charge injection does not depend on the input, and x stays between about 0 and 0.6 V through the conversion.
- a PMOS-input comparator: with x near ground, a PMOS pair under NMOS diode loads keeps every device saturated at both ends of the conversion's common mode, at every corner; the StrongARM latch has a PMOS pair for the same reason.

| | published design | camber-sar |
|---|---|---|
| process, supply | 90 nm, 1.0 V | SKY130, 1.8 V (1.62 to 1.98 V) |
| rate | 30 MS/s | 1 MS/s |
| capacitors | metal-oxide-metal, Csp 400 fF, unit 5 fF | MIM, Cs 496 units of 2 x 2 um |
| controller | asynchronous | synchronous, 16 cycles at 16 MHz |
| SNDR | 56.89 dB at 0.5 MHz (measured) | 59.92 dB at 489.9 kHz, worst corner (model) |
| power | 0.98 mW | 131.3 uW analog and reference at tt, 82.8 uW controller |

The published figures are those of its specification summary (section 4, Table I).

No block has a feedback amplifier: the preamplifier is open loop and runs on the host's bias current, and the latch is dynamic. From wake until the host's current comes, the preamplifier's start-up holds ibias a little under its operating point through a local loop, and lets go once the host's current lifts ibias. With no bias at all the loop settles within 5 mV in under 0.8 us of en at the five corners (row startup_settle), and the wake row covers its hand-over.

## Open items

Rows and parts that stand in the pending list of the sign-off, each with its reason:

- `camber-sar:spec:stress_vmax`: 2.053 V at ff_hot against 1.98 V (whole converter, 140 of 302 devices of the analog blocks over 1.98 V): the front end and the comparator below stand open, each after three or more recorded attempts (design notes, Sampling switches and drivers, and Comparator)
- `camber-sar:spec:stress_front_vmax`: 2.053 V at ff_hot, 66 of 154 front-end devices over 1.98 V: the bootstrap's gate-discharge cascode 2.053 V and its feed pair 2.030 to 2.038 V (26 of 34), and the level-down inverters of the 18 drivers (up to 2.025 V), top_reset (2.025 V) and hold_sw (2.019 V), whose inputs are the controller's lines overshooting the rails by 39 to 44 mV at their edges; open after four recorded attempts (design notes, Sampling switches and drivers)
- `camber-sar:spec:stress_comparator_vmax`: 2.046 V at ff_hot, 74 of 148 comparator devices over 1.98 V, each by the overshoot of a logic node at its edges (at most 66 mV): the latch's clock gate and buffers, ramp, set, sense and decision nodes and its en inverter (54 of 61, worst XMsensepr 2.046 V) and the preamplifier's enable inverter and the start-up's switches on enb (20 of 87, worst 2.022 V), with aon itself 22 mV under vss at en's rise; open after three recorded attempts (design notes, Comparator)
- `logic:reset-undriven-en`: three reset cases stay in as listed misses (tests/logic/misses.txt): with en undriven, aon, which is en or busy, is unknown after reset; the host must drive en, and the logic bench prints them as listed_misses = 3 beside failures
