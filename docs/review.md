# Review table

This is the status of every finding of the design review of the plan. The failing cases, their severities and fixes are in the Design review, section First review. Each finding has a guard run. The guards are benches of the sign-off configuration without a row of their own. `signoff run` skips them because no row uses them, so they are run by `signoff sim signoff/camber-sar.toml BENCH --corner CORNER`, one bench at one corner, or all at the corners below by `make review`. CI does not run them. The figures come from `make review` on the schematic core of this revision (2026-12-24), except R4's and R6's, which come from the clean-clone CI run of the same circuits (the offset bench is also a row bench, so CI runs it).

| finding | guard | corners | figures | status |
|---|---|---|---|---|
| R1 preamplifier headroom | headroom bench: gain at x = 0.14 V and 0.44 V, and Vds - Vdsat of every pair, load, source, tail and bias device | tt, ss_hot, ss_cold, ff_hot | gain at least 7.31, 7.04, 8.98, 5.41; smallest margin 183, 139, 125, 74 mV (the pair at ff_hot, the current sink at ss_cold) | met: gain at least 5 and every device saturated at every corner |
| R2 tone near 490 kHz | model bench prints fin_khz beside sndr_db | every corner | none | not built: the model is on the pending list |
| R3 tracking through top_reset | track bench: full-scale step from -1.1 V to +1.1 V, x residual at the sampling edge against a copy that tracked for 1.2 us | ss_hot, ss_cold | x residual at the sampling edge 1.4e-6 LSB at ss_cold and 4.1e-6 LSB at ss_hot; held difference after the hold switch 0 LSB at both; top_reset Ron 192 ohm at ss_cold (switch bench) | met |
| R4 offset budget | offset bench (a row bench) prints the preamplifier-only and latch-only offsets beside the total | tt, 50 seeded samples | total sigma 1.74 mV, mean ± 3 sigma -5.28 to +5.19 mV; preamplifier-only sigma 1.50 mV; latch-only sigma 8.06 mV at the latch's input (about 1.1 mV at x over the tt gain of 7.3), whose mean of -2.26 mV is the latch-only bench error noted in the design notes; the lone latch's draws change with the devices placed before it in the deck, and its previous set of 50 read 5.70 mV | met: the total is inside ±12 mV and each block inside its budget (2 mV and 9 mV) |
| R5 en dropped mid-frame | abort bench: en falls after edge 5 and rises before edge 12 of the second frame, then falls after edge 13 of the fourth | tt | cut frame 0 done pulses; the next frame's code equals the first (346 for -0.4 V); 0 done pulses for the late cut; code held through sleep, busy low | met |
| R6 bias with en low | powerdown and wake sign-off benches; the wake bench starts from the true off state and prints ibias before en rises | wake at every corner, powerdown at ff_hot | ibias 0.5 nV before en at ss_cold (wake); powerdown current in the results table | met: ibias sits at vss before en, and the powerdown bench reads 0.54 uA at ff_hot in the CI run (stretch row, 2 uA) |
| R7 bootstrap oxide stress | stress bench: two frames at ff_hot with ±1.25 V in; largest |Vgs|, |Vgd|, |Vds| of every device in bootstrap, top_reset, hold_sw and driver, and the lowest x | ff_hot | largest 2.10 V (top_reset, x at -0.124 V under a gate at 1.98 V); drivers 2.09 V, bootstrap 2.05 V, hold_sw 2.02 V; bootstrap switch itself 1.93 V; lowest x -0.124 V (limit -0.3 V) | open: every device of the switch path stays within 0.13 V above 1.98 V, but not under it; listed as pending |

The second review's cases S1 and S2 are covered by the controller's Icarus testbench (`make ctrl-test`, which includes both sequences) and by the abort bench above. The cocotb bench that should also hold S2 is not built.
