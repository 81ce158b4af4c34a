.subckt hold_sw sp sn holdb vrefp vss
* BEGIN SIZES
* hold: lvt at 1.2 V of Vsg, 269 ohm at ss_cold, half of Ron*Cs = 3 ns with Cs 5.6 pF
.param w_hold=28
* hold: shortest lvt PMOS the kit models
.param l_hold=0.35
* level-down inverters: the second drives both hold gates, about 170 fF, in under 1 ns
.param w_level_n=0.42
.param w_level_p=1
.param w_gate_n=2
.param w_gate_p=4
.param l_level=0.15
* END SIZES

* LEVEL DOWN
* Off, the hold gates sit at vrefp, their own source, not at vdd: while tracking an input past
* full scale, sp goes under vss, and a gate at vdd would stand over 1.98 V above it at ff_hot.
XMlevel_n holdb_b holdb vss vss sky130_fd_pr__nfet_01v8 w={w_level_n} l={l_level} nf=1 ad={w_level_n*0.29} as={w_level_n*0.29} pd={2*(w_level_n+0.29)} ps={2*(w_level_n+0.29)}
XMlevel_p holdb_b holdb vrefp vrefp sky130_fd_pr__pfet_01v8 w={w_level_p} l={l_level} nf=1 ad={w_level_p*0.29} as={w_level_p*0.29} pd={2*(w_level_p+0.29)} ps={2*(w_level_p+0.29)}
XMgate_n gate holdb_b vss vss sky130_fd_pr__nfet_01v8 w={w_gate_n} l={l_level} nf=1 ad={w_gate_n*0.29} as={w_gate_n*0.29} pd={2*(w_gate_n+0.29)} ps={2*(w_gate_n+0.29)}
XMgate_p gate holdb_b vrefp vrefp sky130_fd_pr__pfet_01v8 w={w_gate_p} l={l_level} nf=1 ad={w_gate_p*0.29} as={w_gate_p*0.29} pd={2*(w_gate_p+0.29)} ps={2*(w_gate_p+0.29)}

* HOLD PAIR
* The wells sit on vrefp. While tracking, sp can rise 25 mV above it, too little to forward-bias the drain junction.
XMp sp gate vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w={w_hold} l={l_hold} nf=1 ad={w_hold*0.29} as={w_hold*0.29} pd={2*(w_hold+0.29)} ps={2*(w_hold+0.29)}
XMn sn gate vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w={w_hold} l={l_hold} nf=1 ad={w_hold*0.29} as={w_hold*0.29} pd={2*(w_hold+0.29)} ps={2*(w_hold+0.29)}
.ends hold_sw
