.subckt latch inp inn clk en outp outn vdd vss
* BEGIN SIZES
* input pair: lvt, as the inputs sit near 0.4 V; narrowest at l=1 in the mismatch table under 7 mV: 6.06 mV threshold sigma
.param input_w=4
* input pair length: that of the latch's mismatch table
.param input_l=1
* tail: the pair's current source, 16.1 uA at tt with its gate at vss, gm/ID 7 on each side
.param tail_w=0.84
* tail length: that of the table the tail is sized from
.param tail_l=1
* cross-coupled PMOS from the integrating nodes
.param cross_p_w=2
.param cross_p_l=0.15
* cross-coupled NMOS to vss
.param cross_n_w=1
.param cross_n_l=0.15
* reset switches: integrating and output nodes to vss
.param reset_w=0.42
.param reset_l=0.15
* clock gate and buffers
.param logic_n_w=0.42
.param logic_p_w=0.84
.param buffer_n_w=1
.param buffer_p_w=2
.param logic_l=0.15
* output latch: NOR pull-ups are in series, so they are wider
.param hold_n_w=0.42
.param hold_p_w=1.68
* clock delay: long devices into a 2/2 um MOS capacitor, 6.5 to 14.5 ns at the five corners, 5.7 ns at ff, 1.98 V, -40 C
.param delay_n_l=8
.param delay_p_l=2.5
.param delay_w=0.42
.param delay_cap_w=2
.param delay_cap_l=2
* delay's second inverter: long, so the slow edge draws little crowbar current
.param sharpen_l=0.5
* equalizer: 1.2 kohm at tt, 2.3 kohm at ss_hot and fs_hot; a 300 mV input leaves 19 to 29 mV across it,
* which unwinds while the array settles
.param equalize_w=1
.param equalize_l=0.15
* END SIZES

* CLOCK GATE
* resetb is low while clk and en are both high, delayed below
XMnandp1 clock_nand clk vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMnandp2 clock_nand en vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMnandn1 clock_nand clk nand_mid vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMnandn2 nand_mid en vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}

* CLOCK DELAY
* The gated clock reaches the latch 5.7 to 14.5 ns late, so it evaluates and resets that long after the
* clock's edges. The controller switches the array at the clock's fall: the equalizer, which opens at
* the reset, holds the preamplifier balanced while the array settles, and the preamplifier still has
* about a half period before the decision. Gated first, so a disabled latch's delay draws nothing.
XMslowp slow clock_nand vdd vdd sky130_fd_pr__pfet_01v8 w={delay_w} l={delay_p_l} nf=1 ad={delay_w*0.29} as={delay_w*0.29} pd={2*(delay_w+0.29)} ps={2*(delay_w+0.29)}
XMslown slow clock_nand vss vss sky130_fd_pr__nfet_01v8 w={delay_w} l={delay_n_l} nf=1 ad={delay_w*0.29} as={delay_w*0.29} pd={2*(delay_w+0.29)} ps={2*(delay_w+0.29)}
XMslowcap vss slow vss vss sky130_fd_pr__nfet_01v8 w={delay_cap_w} l={delay_cap_l} nf=1 ad={delay_cap_w*0.29} as={delay_cap_w*0.29} pd={2*(delay_cap_w+0.29)} ps={2*(delay_cap_w+0.29)}
XMsharpp clock_delayed slow vdd vdd sky130_fd_pr__pfet_01v8 w={delay_w} l={sharpen_l} nf=1 ad={delay_w*0.29} as={delay_w*0.29} pd={2*(delay_w+0.29)} ps={2*(delay_w+0.29)}
XMsharpn clock_delayed slow vss vss sky130_fd_pr__nfet_01v8 w={delay_w} l={sharpen_l} nf=1 ad={delay_w*0.29} as={delay_w*0.29} pd={2*(delay_w+0.29)} ps={2*(delay_w+0.29)}

* CLOCK BUFFERS
XMbufp1 clock clock_delayed vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMbufn1 clock clock_delayed vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMbufp2 resetb clock vdd vdd sky130_fd_pr__pfet_01v8 w={buffer_p_w} l={logic_l} nf=1 ad={buffer_p_w*0.29} as={buffer_p_w*0.29} pd={2*(buffer_p_w+0.29)} ps={2*(buffer_p_w+0.29)}
XMbufn2 resetb clock vss vss sky130_fd_pr__nfet_01v8 w={buffer_n_w} l={logic_l} nf=1 ad={buffer_n_w*0.29} as={buffer_n_w*0.29} pd={2*(buffer_n_w+0.29)} ps={2*(buffer_n_w+0.29)}

* STRONGARM
* the lower input draws more current, so inn's side rises to set outp
XMtail tail resetb vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMinputp integrate_r inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={input_w} l={input_l} nf=1 ad={input_w*0.29} as={input_w*0.29} pd={2*(input_w+0.29)} ps={2*(input_w+0.29)}
XMinputn integrate_s inn tail vdd sky130_fd_pr__pfet_01v8_lvt w={input_w} l={input_l} nf=1 ad={input_w*0.29} as={input_w*0.29} pd={2*(input_w+0.29)} ps={2*(input_w+0.29)}
XMcrosspr decide_r decide_s integrate_r vdd sky130_fd_pr__pfet_01v8 w={cross_p_w} l={cross_p_l} nf=1 ad={cross_p_w*0.29} as={cross_p_w*0.29} pd={2*(cross_p_w+0.29)} ps={2*(cross_p_w+0.29)}
XMcrossps decide_s decide_r integrate_s vdd sky130_fd_pr__pfet_01v8 w={cross_p_w} l={cross_p_l} nf=1 ad={cross_p_w*0.29} as={cross_p_w*0.29} pd={2*(cross_p_w+0.29)} ps={2*(cross_p_w+0.29)}
XMcrossnr decide_r decide_s vss vss sky130_fd_pr__nfet_01v8 w={cross_n_w} l={cross_n_l} nf=1 ad={cross_n_w*0.29} as={cross_n_w*0.29} pd={2*(cross_n_w+0.29)} ps={2*(cross_n_w+0.29)}
XMcrossns decide_s decide_r vss vss sky130_fd_pr__nfet_01v8 w={cross_n_w} l={cross_n_l} nf=1 ad={cross_n_w*0.29} as={cross_n_w*0.29} pd={2*(cross_n_w+0.29)} ps={2*(cross_n_w+0.29)}
XMresetir integrate_r resetb vss vss sky130_fd_pr__nfet_01v8 w={reset_w} l={reset_l} nf=1 ad={reset_w*0.29} as={reset_w*0.29} pd={2*(reset_w+0.29)} ps={2*(reset_w+0.29)}
XMresetis integrate_s resetb vss vss sky130_fd_pr__nfet_01v8 w={reset_w} l={reset_l} nf=1 ad={reset_w*0.29} as={reset_w*0.29} pd={2*(reset_w+0.29)} ps={2*(reset_w+0.29)}
XMresetdr decide_r resetb vss vss sky130_fd_pr__nfet_01v8 w={reset_w} l={reset_l} nf=1 ad={reset_w*0.29} as={reset_w*0.29} pd={2*(reset_w+0.29)} ps={2*(reset_w+0.29)}
XMresetds decide_s resetb vss vss sky130_fd_pr__nfet_01v8 w={reset_w} l={reset_l} nf=1 ad={reset_w*0.29} as={reset_w*0.29} pd={2*(reset_w+0.29)} ps={2*(reset_w+0.29)}

* OUTPUT LATCH
* two inverters keep the held state's load off the decide nodes; one stage let the last
* decision shift the next trip point by about 3 mV
XMsensepr sense_rb decide_r vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMsensenr sense_rb decide_r vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMsenseps sense_sb decide_s vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMsensens sense_sb decide_s vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMsetpr set_r sense_rb vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMsetnr set_r sense_rb vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMsetps set_s sense_sb vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMsetns set_s sense_sb vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
* NOR set-reset pair: both inputs are low in reset, which holds the last decision
XMnorpp1 norp_mid outn vdd vdd sky130_fd_pr__pfet_01v8 w={hold_p_w} l={logic_l} nf=1 ad={hold_p_w*0.29} as={hold_p_w*0.29} pd={2*(hold_p_w+0.29)} ps={2*(hold_p_w+0.29)}
XMnorpp2 outp set_r norp_mid vdd sky130_fd_pr__pfet_01v8 w={hold_p_w} l={logic_l} nf=1 ad={hold_p_w*0.29} as={hold_p_w*0.29} pd={2*(hold_p_w+0.29)} ps={2*(hold_p_w+0.29)}
XMnorpn1 outp outn vss vss sky130_fd_pr__nfet_01v8 w={hold_n_w} l={logic_l} nf=1 ad={hold_n_w*0.29} as={hold_n_w*0.29} pd={2*(hold_n_w+0.29)} ps={2*(hold_n_w+0.29)}
XMnorpn2 outp set_r vss vss sky130_fd_pr__nfet_01v8 w={hold_n_w} l={logic_l} nf=1 ad={hold_n_w*0.29} as={hold_n_w*0.29} pd={2*(hold_n_w+0.29)} ps={2*(hold_n_w+0.29)}
XMnornp1 norn_mid outp vdd vdd sky130_fd_pr__pfet_01v8 w={hold_p_w} l={logic_l} nf=1 ad={hold_p_w*0.29} as={hold_p_w*0.29} pd={2*(hold_p_w+0.29)} ps={2*(hold_p_w+0.29)}
XMnornp2 outn set_s norn_mid vdd sky130_fd_pr__pfet_01v8 w={hold_p_w} l={logic_l} nf=1 ad={hold_p_w*0.29} as={hold_p_w*0.29} pd={2*(hold_p_w+0.29)} ps={2*(hold_p_w+0.29)}
XMnornn1 outn outp vss vss sky130_fd_pr__nfet_01v8 w={hold_n_w} l={logic_l} nf=1 ad={hold_n_w*0.29} as={hold_n_w*0.29} pd={2*(hold_n_w+0.29)} ps={2*(hold_n_w+0.29)}
XMnornn2 outn set_s vss vss sky130_fd_pr__nfet_01v8 w={hold_n_w} l={logic_l} nf=1 ad={hold_n_w*0.29} as={hold_n_w*0.29} pd={2*(hold_n_w+0.29)} ps={2*(hold_n_w+0.29)}

* EQUALIZER
* Once the latch has decided, its inputs, which are the preamplifier's outputs, are shorted until it
* resets. The preamplifier's loads carry 1/16 of its branch: after a large input its low side collapses
* and took some 30 ns to come back, so a small input after a large one read the last one's sign.
* decided is high while either sense inverter is low: a decision is made and held
XMdecidedp1 decided sense_rb vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMdecidedp2 decided sense_sb vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMdecidedn1 decided sense_rb decided_mid vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMdecidedn2 decided_mid sense_sb vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMequalize inp decided inn vss sky130_fd_pr__nfet_01v8 w={equalize_w} l={equalize_l} nf=1 ad={equalize_w*0.29} as={equalize_w*0.29} pd={2*(equalize_w+0.29)} ps={2*(equalize_w+0.29)}

* ESTIMATED ROUTES
* 0.15 fF/um of metal1 inside the cell, about 15 x 10 um
Cwire_integrate_r integrate_r vss 1.5f
Cwire_integrate_s integrate_s vss 1.5f
* decision nodes: cross-coupled gates, sense inverter and reset, 15 um
Cwire_decide_r decide_r vss 2.25f
Cwire_decide_s decide_s vss 2.25f
Cwire_tail tail vss 1.2f
Cwire_slow slow vss 0.75f
Cwire_clock_delayed clock_delayed vss 0.75f
Cwire_clock_nand clock_nand vss 0.75f
Cwire_clock clock vss 0.75f
* resetb: tail gate and four reset switches, 15 um
Cwire_resetb resetb vss 2.25f
Cwire_sense_rb sense_rb vss 0.75f
Cwire_sense_sb sense_sb vss 0.75f
Cwire_set_r set_r vss 0.75f
Cwire_set_s set_s vss 0.75f
* decided: NAND beside the sense inverters to the equalizer between the inputs, 10 um
Cwire_decided decided vss 1.5f
.ends latch
