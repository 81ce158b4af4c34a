* Controller input receivers and output buffers
* The inverters between the standard-cell controller and the analog blocks, as transistors:
* the controller's co-simulation wrapper puts them around its bridges, and the block benches
* drive phases and bit controls through the same buffer and load comparator outputs with the
* same receiver. Decks include this file themselves, beside sar_ctrl_cosim.spice where used.

* SIZES
* receiver: an inv_1 of the standard cells, so the latch and the bench drive a real gate
.param ctrl_receiver_n_w=0.65
* receiver: pfet 1.5x the nfet for a mid-supply threshold
.param ctrl_receiver_p_w=1
* buffer first stage: inv_1 behind the bridge, fanout 4 to the second stage
.param ctrl_first_n_w=0.65
* buffer first stage: pfet 1.5x the nfet
.param ctrl_first_p_w=1
* buffer second stage: inv_4, under 0.5 ns edges into the 20 to 50 fF of a switch gate or driver input
.param ctrl_second_n_w=2.6
* buffer second stage: pfet 1.5x the nfet
.param ctrl_second_p_w=4
* every stage: 0.18 um, because at 0.15 um each inverter leaks about 100 nA at ff_hot, over 2 uA in all with en low
.param ctrl_l=0.18

* RECEIVER: one inverter, inverting
.subckt ctrl_receiver in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w={ctrl_receiver_p_w} l={ctrl_l} nf=1 ad={ctrl_receiver_p_w*0.29} as={ctrl_receiver_p_w*0.29} pd={2*(ctrl_receiver_p_w+0.29)} ps={2*(ctrl_receiver_p_w+0.29)}
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={ctrl_receiver_n_w} l={ctrl_l} nf=1 ad={ctrl_receiver_n_w*0.29} as={ctrl_receiver_n_w*0.29} pd={2*(ctrl_receiver_n_w+0.29)} ps={2*(ctrl_receiver_n_w+0.29)}
.ends ctrl_receiver

* BUFFER: two inverters, non-inverting
.subckt ctrl_buffer in out vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w={ctrl_first_p_w} l={ctrl_l} nf=1 ad={ctrl_first_p_w*0.29} as={ctrl_first_p_w*0.29} pd={2*(ctrl_first_p_w+0.29)} ps={2*(ctrl_first_p_w+0.29)}
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w={ctrl_first_n_w} l={ctrl_l} nf=1 ad={ctrl_first_n_w*0.29} as={ctrl_first_n_w*0.29} pd={2*(ctrl_first_n_w+0.29)} ps={2*(ctrl_first_n_w+0.29)}
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w={ctrl_second_p_w} l={ctrl_l} nf=1 ad={ctrl_second_p_w*0.29} as={ctrl_second_p_w*0.29} pd={2*(ctrl_second_p_w+0.29)} ps={2*(ctrl_second_p_w+0.29)}
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={ctrl_second_n_w} l={ctrl_l} nf=1 ad={ctrl_second_n_w*0.29} as={ctrl_second_n_w*0.29} pd={2*(ctrl_second_n_w+0.29)} ps={2*(ctrl_second_n_w+0.29)}
.ends ctrl_buffer
