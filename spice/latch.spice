.subckt latch inp inn clk en ibias outp outn vdd vss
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
* output latch: set pull-downs and keeper NMOS minimum; hold gate's pull-ups are in series, so they are wider
.param hold_n_w=0.42
.param hold_p_w=1.68
* output keeper PMOS: a quarter of a set pull-down's current at ss_cold, so the set wins, and still
* lifts cmp's 20 fF in about 2 ns there
.param out_keep_w=0.42
.param out_keep_l=0.5
* release delay: the host's 10 uA into the preamplifier's diode, mirrored 1:1 by its 2/8 um unit
.param bias_n_w=2
.param bias_n_l=8
* start-up bleed: l=4 keeps its leak under 1 fA where bias_p sits 0.26 V above ibias in use (ff_hot, 8 uA)
.param bleed_l=4
* PMOS mirror of the delay: diode, two ramp sources (2.2 uA) and the trip load (1.1 uA); l=2 for output resistance,
* Vsg 1.1 to 1.3 V leaves the ramp sources saturated up to the trip, 0.8 to 0.91 V
.param bias_p_w=2
.param bias_p_l=2
* trip device: its Vgs at the load's 1.1 uA is the ramp's swing, 0.80 to 0.91 V over process and 2 to 3 % lower at
* 85 C than at -40 C; at l=1 and 2 it falls 7 and 5 % with temperature while the array settles slower when hot
.param trip_w=0.42
.param trip_l=4
* ramp capacitor: MIM like the array, so the delay follows the array's capacitance corner; with the trip device's gate
* about 35 fF, and the equalizer opens 14.5 to 19.5 ns after the clock's fall at the five corners with 10 uA,
* 12.8 ns (ff_hot, 12 uA) to 22.8 ns (ss_cold, 8 uA) at the bias port's ends, 4.9 ns before the next rise with
* the clock high for 55 % of its period
.param ramp_cap_w=3
.param ramp_cap_l=3
* delay switches: minimum PMOS, little charge into ramp and held; set beats the keeper's 2 um stack
.param switch_w=0.42
* keeper: 2 um in series with a minimum device on held_b, so held's edges couple little into held_b
.param keep_l=2
* equalizer: 1.2 kohm at tt, 2.3 kohm at ss_hot and fs_hot; a 300 mV input leaves 19 to 29 mV across it,
* which unwinds while the array settles
.param equalize_w=1
.param equalize_l=0.15
* tail capacitor: MIM, holds the tail above vss when the tail's turn-on pulls charge from it
.param tail_cap_w=3.5
* END SIZES

* CLOCK GATE
* resetb is low while clk and en are both high: the latch evaluates at the clock's rise and resets at its fall
XMnandp1 clock_nand clk vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMnandp2 clock_nand en vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMnandn1 clock_nand clk nand_mid vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMnandn2 nand_mid en vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}

* CLOCK BUFFERS
XMbufp1 clock clock_nand vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMbufn1 clock clock_nand vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMbufp2 resetb clock vdd vdd sky130_fd_pr__pfet_01v8 w={buffer_p_w} l={logic_l} nf=1 ad={buffer_p_w*0.29} as={buffer_p_w*0.29} pd={2*(buffer_p_w+0.29)} ps={2*(buffer_p_w+0.29)}
XMbufn2 resetb clock vss vss sky130_fd_pr__nfet_01v8 w={buffer_n_w} l={logic_l} nf=1 ad={buffer_n_w*0.29} as={buffer_n_w*0.29} pd={2*(buffer_n_w+0.29)} ps={2*(buffer_n_w+0.29)}

* RELEASE DELAY
* The controller switches the array at the clock's fall, and the equalizer must hold the preamplifier's
* outputs together until the array has settled. held is set while the gated clock is high, and the ramp is
* held at vss. From the fall two copies of the host's bias current charge the ramp; once the trip device
* sinks more than its load, one copy, held falls and the keeper holds it. The delay is the ramp's
* capacitance times the trip device's Vgs over the current, so the supply sets none of it. The ramp sources
* drive the ramp directly and follow it to vdd after the trip: a stop switch in series left their drain
* floating, and their gate's fall at wake pulled it to -0.57 V.
XMbiasn bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w={bias_n_w} l={bias_n_l} nf=1 ad={bias_n_w*0.29} as={bias_n_w*0.29} pd={2*(bias_n_w+0.29)} ps={2*(bias_n_w+0.29)}
* While the host's bias rises, the mirror unit's channel charge lifts bias_p above vdd, where the diode cannot
* pull it back. The bleed, on while bias_p sits a threshold above ibias, takes bias_p down into ibias until the
* unit conducts; in use it is off. Its switch opens it in sleep, where ibias is at vss and bias_p at vdd. The
* switch is a PMOS on en's complement: an NMOS on en passed nothing above 1.3 to 1.5 V, and bias_p stayed at
* 2.04 V until the first fall (the latch's review, case K2).
XMenbarp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMenbarn en_b en vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMbleedsw bleed en_b bias_p vdd sky130_fd_pr__pfet_01v8 w={switch_w} l={logic_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XMbleed ibias ibias bleed vdd sky130_fd_pr__pfet_01v8 w={switch_w} l={bleed_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XMbiasp bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w={bias_p_w} l={bias_p_l} nf=1 ad={bias_p_w*0.29} as={bias_p_w*0.29} pd={2*(bias_p_w+0.29)} ps={2*(bias_p_w+0.29)}
XMramp1 ramp bias_p vdd vdd sky130_fd_pr__pfet_01v8 w={bias_p_w} l={bias_p_l} nf=1 ad={bias_p_w*0.29} as={bias_p_w*0.29} pd={2*(bias_p_w+0.29)} ps={2*(bias_p_w+0.29)}
XMramp2 ramp bias_p vdd vdd sky130_fd_pr__pfet_01v8 w={bias_p_w} l={bias_p_l} nf=1 ad={bias_p_w*0.29} as={bias_p_w*0.29} pd={2*(bias_p_w+0.29)} ps={2*(bias_p_w+0.29)}
XCramp ramp vss sky130_fd_pr__cap_mim_m3_1 w={ramp_cap_w} l={ramp_cap_l}
XMrampreset ramp clock vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
* en low: the ramp goes to vdd, so held is low and kept there, and no node of the delay floats
XMrampoff ramp en vdd vdd sky130_fd_pr__pfet_01v8 w={switch_w} l={logic_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
* en low: the mirror's gate to vdd, so it neither floats nor leaks while the host's bias sleeps
XMbiasoff bias_p en vdd vdd sky130_fd_pr__pfet_01v8 w={switch_w} l={logic_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XMtrip held ramp vss vss sky130_fd_pr__nfet_01v8 w={trip_w} l={trip_l} nf=1 ad={trip_w*0.29} as={trip_w*0.29} pd={2*(trip_w+0.29)} ps={2*(trip_w+0.29)}
XMtripload held bias_p vdd vdd sky130_fd_pr__pfet_01v8 w={bias_p_w} l={bias_p_l} nf=1 ad={bias_p_w*0.29} as={bias_p_w*0.29} pd={2*(bias_p_w+0.29)} ps={2*(bias_p_w+0.29)}
* Set starts before the ramp's reset and wins over the keeper, which takes the trip device's channel
* charge while the ramp resets
XMset held clock_nand vdd vdd sky130_fd_pr__pfet_01v8 w={switch_w} l={logic_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XMheldp held_b held vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMheldn held_b held vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMkeep held held_b keep_mid vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMkeepweak keep_mid vdd vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={keep_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}

* STRONGARM
* the lower input draws more current, so inn's side rises to set outp
XCtail tail vss sky130_fd_pr__cap_mim_m3_1 w={tail_cap_w} l={tail_cap_w}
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
* Set-reset latch of two weak inverters, each output pulled low by its set input: no series stack, so
* no inner node floats to be kicked past the rails; both set inputs are low in reset, which holds the last
* decision
XMkeeppp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w={out_keep_w} l={out_keep_l} nf=1 ad={out_keep_w*0.29} as={out_keep_w*0.29} pd={2*(out_keep_w+0.29)} ps={2*(out_keep_w+0.29)}
XMkeeppn outp outn vss vss sky130_fd_pr__nfet_01v8 w={hold_n_w} l={logic_l} nf=1 ad={hold_n_w*0.29} as={hold_n_w*0.29} pd={2*(hold_n_w+0.29)} ps={2*(hold_n_w+0.29)}
XMjamp outp set_r vss vss sky130_fd_pr__nfet_01v8 w={hold_n_w} l={logic_l} nf=1 ad={hold_n_w*0.29} as={hold_n_w*0.29} pd={2*(hold_n_w+0.29)} ps={2*(hold_n_w+0.29)}
XMkeepnp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w={out_keep_w} l={out_keep_l} nf=1 ad={out_keep_w*0.29} as={out_keep_w*0.29} pd={2*(out_keep_w+0.29)} ps={2*(out_keep_w+0.29)}
XMkeepnn outn outp vss vss sky130_fd_pr__nfet_01v8 w={hold_n_w} l={logic_l} nf=1 ad={hold_n_w*0.29} as={hold_n_w*0.29} pd={2*(hold_n_w+0.29)} ps={2*(hold_n_w+0.29)}
XMjamn outn set_s vss vss sky130_fd_pr__nfet_01v8 w={hold_n_w} l={logic_l} nf=1 ad={hold_n_w*0.29} as={hold_n_w*0.29} pd={2*(hold_n_w+0.29)} ps={2*(hold_n_w+0.29)}

* EQUALIZER
* Once the latch has decided, its inputs, which are the preamplifier's outputs, are shorted: by the first
* switch until the reset at the clock's fall, by the second from the fall until held falls. The
* preamplifier's loads carry 1/16 of its branch: after a large input its low side collapses and took some
* 30 ns to come back, so a small input after a large one read the last one's sign. The reset pulls the
* outputs' common mode down through the input pair, unequally after a decision; shorted, the outputs take
* it as common mode and recover before the release.
* decided is high while either sense inverter is low: a decision is made and held, until the reset
XMdecidedp1 decided sense_rb vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMdecidedp2 decided sense_sb vdd vdd sky130_fd_pr__pfet_01v8 w={logic_p_w} l={logic_l} nf=1 ad={logic_p_w*0.29} as={logic_p_w*0.29} pd={2*(logic_p_w+0.29)} ps={2*(logic_p_w+0.29)}
XMdecidedn1 decided sense_rb decided_mid vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMdecidedn2 decided_mid sense_sb vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
* hold is high from the clock's fall until held falls; held_b on top, so the middle node starts low when
* the clock's rise lifts it
XMholdp1 hold_mid held_b vdd vdd sky130_fd_pr__pfet_01v8 w={hold_p_w} l={logic_l} nf=1 ad={hold_p_w*0.29} as={hold_p_w*0.29} pd={2*(hold_p_w+0.29)} ps={2*(hold_p_w+0.29)}
XMholdp2 hold clock hold_mid vdd sky130_fd_pr__pfet_01v8 w={hold_p_w} l={logic_l} nf=1 ad={hold_p_w*0.29} as={hold_p_w*0.29} pd={2*(hold_p_w+0.29)} ps={2*(hold_p_w+0.29)}
XMholdn1 hold held_b vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMholdn2 hold clock vss vss sky130_fd_pr__nfet_01v8 w={logic_n_w} l={logic_l} nf=1 ad={logic_n_w*0.29} as={logic_n_w*0.29} pd={2*(logic_n_w+0.29)} ps={2*(logic_n_w+0.29)}
XMequalize inp decided inn vss sky130_fd_pr__nfet_01v8 w={equalize_w} l={equalize_l} nf=1 ad={equalize_w*0.29} as={equalize_w*0.29} pd={2*(equalize_w+0.29)} ps={2*(equalize_w+0.29)}
XMequalizehold inp hold inn vss sky130_fd_pr__nfet_01v8 w={equalize_w} l={equalize_l} nf=1 ad={equalize_w*0.29} as={equalize_w*0.29} pd={2*(equalize_w+0.29)} ps={2*(equalize_w+0.29)}

* ESTIMATED ROUTES
* 0.15 fF/um of metal1 inside the cell, about 15 x 10 um
Cwire_integrate_r integrate_r vss 1.5f
Cwire_integrate_s integrate_s vss 1.5f
* decision nodes: cross-coupled gates, sense inverter and reset, 15 um
Cwire_decide_r decide_r vss 2.25f
Cwire_decide_s decide_s vss 2.25f
Cwire_tail tail vss 1.2f
Cwire_clock_nand clock_nand vss 0.75f
* release delay: ramp, held, held_b and bias_p, 5 um each within the delay
Cwire_held_b held_b vss 0.75f
Cwire_ramp ramp vss 0.75f
Cwire_held held vss 0.75f
Cwire_bias_p bias_p vss 0.75f
Cwire_clock clock vss 0.75f
* resetb: tail gate and four reset switches, 15 um
Cwire_resetb resetb vss 2.25f
Cwire_sense_rb sense_rb vss 0.75f
Cwire_sense_sb sense_sb vss 0.75f
Cwire_set_r set_r vss 0.75f
Cwire_set_s set_s vss 0.75f
* decided and hold: gates beside the sense inverters to the equalizers between the inputs, 10 um
Cwire_decided decided vss 1.5f
Cwire_hold hold vss 1.5f
.ends latch
