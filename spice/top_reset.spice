.subckt top_reset xp xn rst vss
* BEGIN SIZES
* reset: 200 ohm at ss_cold from the on-resistance table, half the 400 ohm budget
.param w_reset=4
* reset: minimum length, off leakage is still well under 0.5 nA at ff_hot
.param l_reset=0.15
* END SIZES

* RESET PAIR
XMp xp rst vss vss sky130_fd_pr__nfet_01v8 w={w_reset} l={l_reset} nf=1 ad={w_reset*0.29} as={w_reset*0.29} pd={2*(w_reset+0.29)} ps={2*(w_reset+0.29)}
XMn xn rst vss vss sky130_fd_pr__nfet_01v8 w={w_reset} l={l_reset} nf=1 ad={w_reset*0.29} as={w_reset*0.29} pd={2*(w_reset+0.29)} ps={2*(w_reset+0.29)}
.ends top_reset
