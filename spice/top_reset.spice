.subckt top_reset xp xn rst vrefp vss
* BEGIN SIZES
* reset: 200 ohm at ss_cold with its gate at vrefp, from the on-resistance table, half the 400 ohm budget
.param w_reset=6.5
* reset: minimum length, off leakage is still well under 0.5 nA at ff_hot
.param l_reset=0.15
* level-down inverters: first minimum, second about a quarter of the two reset gates
.param w_level_n=0.42
.param w_level_p=1
.param w_gate_n=1
.param w_gate_p=2.5
.param l_level=0.15
* END SIZES

* LEVEL DOWN
* The reset gates swing to vrefp, not vdd: x dips about 0.12 V under vss when sp falls at the start
* of tracking, and a gate at vdd would then stand over 1.98 V above it at ff_hot.
XMlevel_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w={w_level_n} l={l_level} nf=1 ad={w_level_n*0.29} as={w_level_n*0.29} pd={2*(w_level_n+0.29)} ps={2*(w_level_n+0.29)}
XMlevel_p rst_b rst vrefp vrefp sky130_fd_pr__pfet_01v8 w={w_level_p} l={l_level} nf=1 ad={w_level_p*0.29} as={w_level_p*0.29} pd={2*(w_level_p+0.29)} ps={2*(w_level_p+0.29)}
XMgate_n gate rst_b vss vss sky130_fd_pr__nfet_01v8 w={w_gate_n} l={l_level} nf=1 ad={w_gate_n*0.29} as={w_gate_n*0.29} pd={2*(w_gate_n+0.29)} ps={2*(w_gate_n+0.29)}
XMgate_p gate rst_b vrefp vrefp sky130_fd_pr__pfet_01v8 w={w_gate_p} l={l_level} nf=1 ad={w_gate_p*0.29} as={w_gate_p*0.29} pd={2*(w_gate_p+0.29)} ps={2*(w_gate_p+0.29)}

* RESET PAIR
XMp xp gate vss vss sky130_fd_pr__nfet_01v8 w={w_reset} l={l_reset} nf=1 ad={w_reset*0.29} as={w_reset*0.29} pd={2*(w_reset+0.29)} ps={2*(w_reset+0.29)}
XMn xn gate vss vss sky130_fd_pr__nfet_01v8 w={w_reset} l={l_reset} nf=1 ad={w_reset*0.29} as={w_reset*0.29} pd={2*(w_reset+0.29)} ps={2*(w_reset+0.29)}
.ends top_reset
