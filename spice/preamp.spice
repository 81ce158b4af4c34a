.subckt preamp inp inn outp outn ibias en vdd vss
* BEGIN SIZES
* pair: lvt at l=1.5, narrowest in the mismatch table under 1.73 mV: 1.65 mV threshold sigma
.param pair_w=60
.param pair_l=1.5
* loads: lvt diodes at 2.5 uA and gm/ID 12.6: gain 7 over a pair at gm/ID 11.0, widest for the pair's headroom
.param load_w=2
.param load_l=2
* NMOS mirror unit at 2.5 uA: long L keeps the sources' noise and mismatch small at the input
.param unit_w=1
.param unit_l=6
* PMOS mirror unit at 2.5 uA: low Vsg leaves the sink 0.12 V margin at ss_cold, tail Vdsat near 0.15 V
.param tail_w=4
.param tail_l=1
* enable switches and inverter
.param switch_w=0.42
.param switch_l=0.15
* END SIZES

* ENABLE
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w={2*switch_w} l={switch_l} nf=1 ad={2*switch_w*0.29} as={2*switch_w*0.29} pd={2*(2*switch_w+0.29)} ps={2*(2*switch_w+0.29)}
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
* en low: the host's bias node goes to vss and the tail's gate to vdd
XMoffn ibias enb vss vss sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XMoffp reference en vdd vdd sky130_fd_pr__pfet_01v8 w={switch_w} l={switch_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}

* BIAS
* mirrors are built from repeated equal units, because the kit's threshold depends on each device's width
XMbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsink1 reference ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMreference reference reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}

* TAIL
XMtail1 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail2 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail3 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail4 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail5 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail6 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail7 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail8 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail9 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail10 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail11 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail12 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail13 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail14 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail15 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMtail16 tail reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}

* PAIR
* inp drives the outn branch, so outp - outn follows inp - inn
XMpairp outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} nf=1 ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
XMpairn outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} nf=1 ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}

* LOADS
XMloadp outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w={load_w} l={load_l} nf=1 ad={load_w*0.29} as={load_w*0.29} pd={2*(load_w+0.29)} ps={2*(load_w+0.29)}
XMloadn outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w={load_w} l={load_l} nf=1 ad={load_w*0.29} as={load_w*0.29} pd={2*(load_w+0.29)} ps={2*(load_w+0.29)}
* 17.5 uA sources
XMsourcep1 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep2 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep3 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep4 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep5 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep6 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep7 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen1 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen2 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen3 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen4 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen5 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen6 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen7 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
.ends preamp
