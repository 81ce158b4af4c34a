.subckt driver in out vrefp vss weight=1
* BEGIN SIZES
* MSB pull-down: 553 ohm into the 256-unit bit (3.26 pF with 1.11 pF of drawn wiring) at ss_cold, gate at vrefp: 1/4 LSB in 25 ns with half the time spare
.param wn_msb=2.5
* MSB pull-up from vrefp: 553 ohm into the 256-unit bit (3.26 pF with 1.11 pF of drawn wiring) at ss_cold, gate at vrefp: 1/4 LSB in 25 ns with half the time spare
.param wp_msb=20.5
* pull-down length: minimum
.param ln_driver=0.15
* pull-up length: minimum
.param lp_driver=0.15
* narrowest device the kit models
.param w_minimum=0.42
* END SIZES

* Widths follow the bit's capacitor, down to the minimum width; the pre-driver is a quarter of the output stage.
.param wn={max(w_minimum, wn_msb*weight/256)}
.param wp={max(w_minimum, wp_msb*weight/256)}
.param wn_pre={max(w_minimum, wn/4)}
.param wp_pre={max(w_minimum, wp/4)}

* LEVEL DOWN
* The output stage's gates swing to vrefp, not vdd: a bottom plate kicked under vss by its
* neighbours' switching would otherwise stand over 1.98 V below a gate at vdd at ff_hot.
XMlevel_n in_b in vss vss sky130_fd_pr__nfet_01v8 w={w_minimum} l={ln_driver} nf=1 ad={w_minimum*0.29} as={w_minimum*0.29} pd={2*(w_minimum+0.29)} ps={2*(w_minimum+0.29)}
XMlevel_p in_b in vrefp vrefp sky130_fd_pr__pfet_01v8 w={2*w_minimum} l={lp_driver} nf=1 ad={2*w_minimum*0.29} as={2*w_minimum*0.29} pd={2*(2*w_minimum+0.29)} ps={2*(2*w_minimum+0.29)}
XMgate_n gate in_b vss vss sky130_fd_pr__nfet_01v8 w={wn_pre} l={ln_driver} nf=1 ad={wn_pre*0.29} as={wn_pre*0.29} pd={2*(wn_pre+0.29)} ps={2*(wn_pre+0.29)}
XMgate_p gate in_b vrefp vrefp sky130_fd_pr__pfet_01v8 w={wp_pre} l={lp_driver} nf=1 ad={wp_pre*0.29} as={wp_pre*0.29} pd={2*(wp_pre+0.29)} ps={2*(wp_pre+0.29)}

* OUTPUT STAGE
* input high = bottom plate low
XMn out gate vss vss sky130_fd_pr__nfet_01v8 w={wn} l={ln_driver} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp out gate vrefp vrefp sky130_fd_pr__pfet_01v8 w={wp} l={lp_driver} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends driver
