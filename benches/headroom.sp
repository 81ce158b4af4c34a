preamp headroom: saturation margin of every device and gain at both ends of the conversion common mode

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ibias 10u

* INPUTS
* the DAC top plates: about 9.5 pF each; inp is offset from inn by vd
Vcm cm 0 0.3
Vd sp cm 0
Rp sp xp 300
Rn cm xn 300
Cp xp 0 9.5p
Cn xn 0 9.5p

* COMPARATOR LOAD
* the controller's receiver, as on cmp in the converter
.include $ROOT/spice/ctrl_io.spice

* DEVICE UNDER TEST
Xpre xp xn outp outn ibias en vdd 0 preamp
Xlatch outp outn 0 en cmpp cmpn vdd 0 latch
Xloadp cmpp cmpp_b vdd 0 ctrl_receiver
Xloadn cmpn cmpn_b vdd 0 ctrl_receiver

.save v(outp) v(outn) v(xp) v(xpre.tail)
.save @m.xpre.xmpairp.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xpre.xmpairp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xpre.xmpairn.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xpre.xmpairn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xpre.xmloadp.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpre.xmloadp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xpre.xmloadn.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xpre.xmloadn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xpre.xmsourcep1.msky130_fd_pr__nfet_01v8[vds]
.save @m.xpre.xmsourcep1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpre.xmsourcen1.msky130_fd_pr__nfet_01v8[vds]
.save @m.xpre.xmsourcen1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpre.xmtail1.msky130_fd_pr__pfet_01v8[vds]
.save @m.xpre.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpre.xmsink1.msky130_fd_pr__nfet_01v8[vds]
.save @m.xpre.xmsink1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpre.xmbias1.msky130_fd_pr__nfet_01v8[vds]
.save @m.xpre.xmbias1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpre.xmreference.msky130_fd_pr__pfet_01v8[vds]
.save @m.xpre.xmreference.msky130_fd_pr__pfet_01v8[vdsat]

.control
* points: vd = -1 mV and +1 mV at x = 0.14 V, then the same at x = 0.44 V
dc vd -0.001 0.001 0.002 vcm 0.14 0.44 0.3
let m_pair_p = 1000 * (abs(@m.xpre.xmpairp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpre.xmpairp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_pair_n = 1000 * (abs(@m.xpre.xmpairn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpre.xmpairn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_load_p = 1000 * (abs(@m.xpre.xmloadp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpre.xmloadp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m_load_n = 1000 * (abs(@m.xpre.xmloadn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpre.xmloadn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m_source_p = 1000 * (abs(@m.xpre.xmsourcep1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xmsourcep1.msky130_fd_pr__nfet_01v8[vdsat]))
let m_source_n = 1000 * (abs(@m.xpre.xmsourcen1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xmsourcen1.msky130_fd_pr__nfet_01v8[vdsat]))
let m_tail = 1000 * (abs(@m.xpre.xmtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]))
let m_sink = 1000 * (abs(@m.xpre.xmsink1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xmsink1.msky130_fd_pr__nfet_01v8[vdsat]))
let m_bias = 1000 * (abs(@m.xpre.xmbias1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xmbias1.msky130_fd_pr__nfet_01v8[vdsat]))
let m_reference = 1000 * (abs(@m.xpre.xmreference.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xmreference.msky130_fd_pr__pfet_01v8[vdsat]))
let vod = v(outp) - v(outn)
let gain_low_cm = (vod[1] - vod[0]) / 0.002
let gain_high_cm = (vod[3] - vod[2]) / 0.002
let gain_min = min(gain_low_cm, gain_high_cm)
let vgs_load = v(outp)
let vsg_pair = v(xpre.tail) - v(xp)
echo "vgs_load at 0.14 and 0.44 V: $&vgs_load"
echo "vsg_pair at 0.14 and 0.44 V: $&vsg_pair"
let margin_pair_p_mv = vecmin(m_pair_p)
let margin_pair_n_mv = vecmin(m_pair_n)
let margin_load_p_mv = vecmin(m_load_p)
let margin_load_n_mv = vecmin(m_load_n)
let margin_source_p_mv = vecmin(m_source_p)
let margin_source_n_mv = vecmin(m_source_n)
let margin_tail_mv = vecmin(m_tail)
let margin_sink_mv = vecmin(m_sink)
let margin_bias_mv = vecmin(m_bias)
let margin_reference_mv = vecmin(m_reference)
let margin_min_mv = vecmin(margin_pair_p_mv)
let margin_min_mv = min(margin_min_mv, margin_pair_n_mv)
let margin_min_mv = min(margin_min_mv, margin_load_p_mv)
let margin_min_mv = min(margin_min_mv, margin_load_n_mv)
let margin_min_mv = min(margin_min_mv, margin_source_p_mv)
let margin_min_mv = min(margin_min_mv, margin_source_n_mv)
let margin_min_mv = min(margin_min_mv, margin_tail_mv)
let margin_min_mv = min(margin_min_mv, margin_sink_mv)
let margin_min_mv = min(margin_min_mv, margin_bias_mv)
let margin_min_mv = min(margin_min_mv, margin_reference_mv)
echo "margin_pair_p_mv = $&margin_pair_p_mv"
echo "margin_pair_n_mv = $&margin_pair_n_mv"
echo "margin_load_p_mv = $&margin_load_p_mv"
echo "margin_load_n_mv = $&margin_load_n_mv"
echo "margin_source_p_mv = $&margin_source_p_mv"
echo "margin_source_n_mv = $&margin_source_n_mv"
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "margin_bias_mv = $&margin_bias_mv"
echo "margin_reference_mv = $&margin_reference_mv"
echo "margin_min_mv = $&margin_min_mv"
echo "gain_low_cm = $&gain_low_cm"
echo "gain_high_cm = $&gain_high_cm"
echo "gain_min = $&gain_min"
.endc
.end
