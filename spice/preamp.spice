.subckt preamp inp inn outp outn ibias en vdd vss
* BEGIN SIZES
* pair: lvt at l=1.5, narrowest in the mismatch table under 1.73 mV: 1.65 mV threshold sigma
.param pair_w=60
.param pair_l=1.5
* loads: lvt diodes at 1.11 uA, 1/16 of the branch, gm/ID 20.8 against the pair's 9.6 at fs_hot: gain 7.4; Vgs there under 0.418 V leaves the pair 100 mV at x = 0.14 V
.param load_w=12
* load length: that of the table the loads are sized from
.param load_l=1
* NMOS mirror unit at 1.11 uA: l=8 for matching; Vdsat 0.21 V at ff_hot, under the 0.375 V output level
.param unit_w=2
.param unit_l=8
* PMOS mirror unit at 2.2 uA: half the current mismatch of a 4/1 unit; Vdsat 0.11 V against 0.34 V at ss_cold, x = 0.44 V
.param tail_w=8
.param tail_l=2
* enable switches and inverter
.param switch_w=0.42
.param switch_l=0.15
.param sleep_l=0.5
* start-up load: 0.29 uA at sf, 1.62 V, -40 C to 0.96 uA at ff, 1.98 V, -40 C, so each of the two sense units trips
* under the 0.89 uA a diode unit carries at 8 uA
.param start_load_l=20
* start-up follower: lifts ibias to the sense level in some 40 ns
.param start_follow_l=0.5
* reference pull-down limiter: 8 uA at ss_cold to 11 uA at ff_hot, so the tail runs before the sources turn on
.param start_pull_l=3
* tail follower: holds the tail up while the tail units turn on
.param start_tail_l=2
* startn's capacitor, 17 fF
.param start_cap_w=1
.param start_cap_l=2
* END SIZES

* ENABLE
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w={2*switch_w} l={switch_l} nf=1 ad={2*switch_w*0.29} as={2*switch_w*0.29} pd={2*(2*switch_w+0.29)} ps={2*(2*switch_w+0.29)}
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
* en low: the host's bias node goes to vss and the tail's gate to vdd
XMoffn ibias enb vss vss sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XMoffp reference en vdd vdd sky130_fd_pr__pfet_01v8 w={switch_w} l={switch_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
* en low: the outputs to vss. A host that keeps its bias on through sleep has ibias pulled down in some 30 ns, and
* the sources' gates took the outputs to -0.23 V with them (ff_hot); long, so they leak little into the outputs awake
XMsleepp outp enb vss vss sky130_fd_pr__nfet_01v8 w={switch_w} l={sleep_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XMsleepn outn enb vss vss sky130_fd_pr__nfet_01v8 w={switch_w} l={sleep_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}

* START-UP
* The host's bias may arrive 0.8 us after en, and 8 uA then took some 0.6 us to charge the 6 pF of mirror
* gates on ibias. While ibias lies under the sense units' level, startn is high: a follower holds ibias at
* that level and a pull-down holds the reference low, so the preamplifier runs from wake (44 to 94 uA from
* vdd); the host's bias lifts ibias past the sense level, startn falls to some 50 mV and all let go.
* sense: two units as the mirror's, so the trip tracks the diodes; each trips at half the load's current
XMstartsense1 startn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMstartsense2 startn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
* load: long PMOS, always on, so its channel charge does not move; the switch sits between it and startn
XMstartload start_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w={switch_w} l={start_load_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XMstartsw startn enb start_mid vdd sky130_fd_pr__pfet_01v8 w={switch_w} l={switch_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
* en low: startn to vss
XMstartoff startn enb vss vss sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
* 17 fF on startn, so the follower's gate charge cannot lift it over vdd as ibias rises
XMstartcap vss startn vss vss sky130_fd_pr__nfet_01v8 w={start_cap_w} l={start_cap_l} nf=1 ad={start_cap_w*0.29} as={start_cap_w*0.29} pd={2*(start_cap_w+0.29)} ps={2*(start_cap_w+0.29)}
* follower: lvt, so it lifts ibias to its level at 1.62 V and -40 C
XMstartup vdd startn ibias vss sky130_fd_pr__nfet_01v8_lvt w={switch_w} l={start_follow_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
* tail held up while startn is high: the tail units' channel charge cannot pull it under vss as they turn on,
* and the pair lifts the outputs before the sources turn on
XMstarttail vdd startn tail vss sky130_fd_pr__nfet_01v8 w={switch_w} l={start_tail_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
* pull-down of the reference while startn is high: a short switch, whose channel charge kicks the reference
* little when startn jumps, over a long limiter that is always on
XMstartref reference startn ref_limit vss sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XMstartlimit ref_limit vdd vss vss sky130_fd_pr__nfet_01v8 w={switch_w} l={start_pull_l} nf=1 ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}

* BIAS
* mirrors are built from repeated equal units, because the kit's threshold depends on each device's width
* The reference takes 8.9 uA in 4 units, not 2.2 uA in one: the loads carry the tail's half less the
* sources, 1/16 of either, so a ratio error between the two mirrors reaches them 16-fold. ibias feeds
* 9 units rather than 8, which would put the tail at its 40 uA budget and over it at ff_hot.
XMbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias7 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMbias9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsink1 reference ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsink2 reference ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsink3 reference ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsink4 reference ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsink5 reference ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsink6 reference ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsink7 reference ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsink8 reference ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMreference1 reference reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMreference2 reference reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMreference3 reference reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}
XMreference4 reference reference vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}

* TAIL
* 35.6 uA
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
* 16.7 uA sources
XMsourcep1 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep2 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep3 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep4 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep5 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep6 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep7 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep8 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep9 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep10 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep11 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep12 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep13 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep14 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcep15 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen1 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen2 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen3 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen4 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen5 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen6 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen7 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen8 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen9 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen10 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen11 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen12 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen13 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen14 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
XMsourcen15 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}

* ESTIMATED ROUTES
* 0.15 fF/um of minimum-width metal1 or metal2; removed once the cell is drawn and extracted
* outputs: pair drain past the load and the 15 sources, then to the latch's gates, 60 um
Cwire_outp outp vss 9f
Cwire_outn outn vss 9f
* tail: 16 tail units to the pair's sources, 50 um
Cwire_tail tail vss 7.5f
.ends preamp
