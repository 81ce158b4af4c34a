.subckt hold_sw sp sn holdb vrefp
* BEGIN SIZES
* hold: lvt at 1.2 V of Vsg, 269 ohm at ss_cold, half of Ron*Cs = 3 ns with Cs 5.6 pF
.param w_hold=28
* hold: shortest lvt PMOS the kit models
.param l_hold=0.35
* END SIZES

* HOLD PAIR
* The wells sit on vrefp. While tracking, sp can rise 25 mV above it, too little to forward-bias the drain junction.
XMp sp holdb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w={w_hold} l={l_hold} nf=1 ad={w_hold*0.29} as={w_hold*0.29} pd={2*(w_hold+0.29)} ps={2*(w_hold+0.29)}
XMn sn holdb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w={w_hold} l={l_hold} nf=1 ad={w_hold*0.29} as={w_hold*0.29} pd={2*(w_hold+0.29)} ps={2*(w_hold+0.29)}
.ends hold_sw
