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
Xlatch outp outn 0 en ibias cmpp cmpn vdd 0 latch
Xloadp cmpp cmpp_b vdd 0 ctrl_receiver
Xloadn cmpn cmpn_b vdd 0 ctrl_receiver

.control
* margins of every transistor of the cell but the enable switches, by group
let margin_pair_p_mv = 1e9
let margin_pair_n_mv = 1e9
let margin_load_p_mv = 1e9
let margin_load_n_mv = 1e9
let margin_source_p_mv = 1e9
let margin_source_n_mv = 1e9
let margin_tail_mv = 1e9
let margin_reference_mv = 1e9
let margin_sink_mv = 1e9
let margin_bias_mv = 1e9
let vod = vector(4)
let vgs_load = vector(2)
let vsg_pair = vector(2)
let vdsat_pair = vector(2)

* points: vd = -1 mV and +1 mV at x = 0.14 V, then the same at x = 0.44 V
let point = 0
foreach common 0.14 0.44
  alter vcm dc = $common
  foreach offset -0.001 0.001
    alter vd dc = $offset
    op
    let vod[point] = v(outp) - v(outn)
    foreach device xmpairp
      let margin = 1000 * (abs(@m.xpre.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpre.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      let margin_pair_p_mv = min(margin_pair_p_mv, margin)
    end
    foreach device xmpairn
      let margin = 1000 * (abs(@m.xpre.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpre.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      let margin_pair_n_mv = min(margin_pair_n_mv, margin)
    end
    foreach device xmloadp
      let margin = 1000 * (abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      let margin_load_p_mv = min(margin_load_p_mv, margin)
    end
    foreach device xmloadn
      let margin = 1000 * (abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      let margin_load_n_mv = min(margin_load_n_mv, margin)
    end
    foreach device xmsourcep1 xmsourcep2 xmsourcep3 xmsourcep4 xmsourcep5 xmsourcep6 xmsourcep7 xmsourcep8 xmsourcep9 xmsourcep10 xmsourcep11 xmsourcep12 xmsourcep13 xmsourcep14 xmsourcep15
      let margin = 1000 * (abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
      let margin_source_p_mv = min(margin_source_p_mv, margin)
    end
    foreach device xmsourcen1 xmsourcen2 xmsourcen3 xmsourcen4 xmsourcen5 xmsourcen6 xmsourcen7 xmsourcen8 xmsourcen9 xmsourcen10 xmsourcen11 xmsourcen12 xmsourcen13 xmsourcen14 xmsourcen15
      let margin = 1000 * (abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
      let margin_source_n_mv = min(margin_source_n_mv, margin)
    end
    foreach device xmtail1 xmtail2 xmtail3 xmtail4 xmtail5 xmtail6 xmtail7 xmtail8 xmtail9 xmtail10 xmtail11 xmtail12 xmtail13 xmtail14 xmtail15 xmtail16
      let margin = 1000 * (abs(@m.xpre.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
      let margin_tail_mv = min(margin_tail_mv, margin)
    end
    foreach device xmreference1 xmreference2 xmreference3 xmreference4
      let margin = 1000 * (abs(@m.xpre.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
      let margin_reference_mv = min(margin_reference_mv, margin)
    end
    foreach device xmsink1 xmsink2 xmsink3 xmsink4 xmsink5 xmsink6 xmsink7 xmsink8
      let margin = 1000 * (abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
      let margin_sink_mv = min(margin_sink_mv, margin)
    end
    foreach device xmbias1 xmbias2 xmbias3 xmbias4 xmbias5 xmbias6 xmbias7 xmbias8 xmbias9
      let margin = 1000 * (abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
      let margin_bias_mv = min(margin_bias_mv, margin)
    end
    let side = floor(point / 2)
    let vgs_load[side] = v(outp)
    let vsg_pair[side] = v(xpre.tail) - v(xp)
    let vdsat_pair[side] = abs(@m.xpre.xmpairp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let point = point + 1
  end
end

let gain_low_cm = (vod[1] - vod[0]) / 0.002
let gain_high_cm = (vod[3] - vod[2]) / 0.002
let gain_min = min(gain_low_cm, gain_high_cm)
echo "vgs_load at 0.14 and 0.44 V: $&vgs_load"
echo "vsg_pair at 0.14 and 0.44 V: $&vsg_pair"
echo "vdsat_pair at 0.14 and 0.44 V: $&vdsat_pair"
let margin_min_mv = 1e9
let margin_min_mv = min(margin_min_mv, margin_pair_p_mv)
let margin_min_mv = min(margin_min_mv, margin_pair_n_mv)
let margin_min_mv = min(margin_min_mv, margin_load_p_mv)
let margin_min_mv = min(margin_min_mv, margin_load_n_mv)
let margin_min_mv = min(margin_min_mv, margin_source_p_mv)
let margin_min_mv = min(margin_min_mv, margin_source_n_mv)
let margin_min_mv = min(margin_min_mv, margin_tail_mv)
let margin_min_mv = min(margin_min_mv, margin_reference_mv)
let margin_min_mv = min(margin_min_mv, margin_sink_mv)
let margin_min_mv = min(margin_min_mv, margin_bias_mv)
echo "margin_pair_p_mv = $&margin_pair_p_mv"
echo "margin_pair_n_mv = $&margin_pair_n_mv"
echo "margin_load_p_mv = $&margin_load_p_mv"
echo "margin_load_n_mv = $&margin_load_n_mv"
echo "margin_source_p_mv = $&margin_source_p_mv"
echo "margin_source_n_mv = $&margin_source_n_mv"
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_reference_mv = $&margin_reference_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "margin_bias_mv = $&margin_bias_mv"
echo "margin_min_mv = $&margin_min_mv"
echo "gain_low_cm = $&gain_low_cm"
echo "gain_high_cm = $&gain_high_cm"
echo "gain_min = $&gain_min"
.endc
.end
