.subckt driver in out vrefp vss weight=1
* BEGIN SIZES
* MSB pull-down: 840 ohm into the 256-unit bit (2.15 pF) at ss_cold: 1/4 LSB in 25 ns with half the time spare
.param wn_msb=1
* MSB pull-up from vrefp: 840 ohm into the 256-unit bit (2.15 pF) at ss_cold: 1/4 LSB in 25 ns with half the time spare
.param wp_msb=13.5
* pull-down length: minimum
.param ln_driver=0.15
* pull-up length: minimum
.param lp_driver=0.15
* narrowest device the kit models
.param w_minimum=0.42
* END SIZES

* Widths follow the bit's capacitor, down to the minimum width.
.param wn={max(w_minimum, wn_msb*weight/256)}
.param wp={max(w_minimum, wp_msb*weight/256)}

* INVERTER
* A 0/vdd input keeps the PMOS off, because its gate then sits above its vrefp source.
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={ln_driver} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp out in vrefp vrefp sky130_fd_pr__pfet_01v8 w={wp} l={lp_driver} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends driver
