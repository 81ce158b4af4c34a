preamp bench: gain, tail current, settling from en, current with en low

.param common=0.3
.param step=5m
.csparam step_size={step}

* SUPPLIES
Vdd vdd 0 {vdd}
* the host's bias and the latch have their own supplies, so i(vdd) is the preamp's alone
Vhost host 0 {vdd}
Vlatch_supply vdd_latch 0 {vdd}
Ven en_source 0 PWL(0 0 1u 0 1.001u {vdd})
Ren en_source en 50
* the host's 10 uA sleeps with en
Ibias host ibias PWL(0 0 1u 0 1.001u 10u)

* INPUTS
* +step until 3 us, then -step: the gain is taken from the two settled outputs
Vcm cm 0 {common}
Vd sp cm PWL(0 {step/2} 3u {step/2} 3.001u {-step/2})
Vdn cm sn PWL(0 {step/2} 3u {step/2} 3.001u {-step/2})
Rp sp xp 300
Rn sn xn 300
Cp xp 0 9.5p
Cn xn 0 9.5p

* COMPARATOR LOAD
* the controller's receiver, as on cmp in the converter
.include $ROOT/spice/ctrl_io.spice

* DEVICE UNDER TEST
Xpre xp xn outp outn ibias en vdd 0 preamp
Xlatch outp outn 0 en ibias cmpp cmpn vdd_latch 0 latch
Xloadp cmpp cmpp_b vdd_latch 0 ctrl_receiver
Xloadn cmpn cmpn_b vdd_latch 0 ctrl_receiver

.save v(outp) v(outn) v(xp) v(xn) v(en) i(vdd) v(ibias)
.save @m.xpre.xmpairp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpre.xmpairn.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 1n 4u
let vod = v(outp) - v(outn)
let vid = v(xp) - v(xn)
meas tran vod_plus find vod at=2.99u
meas tran vid_plus find vid at=2.99u
meas tran vod_minus find vod at=3.99u
meas tran vid_minus find vid at=3.99u
let gain = (vod_plus - vod_minus) / (vid_plus - vid_minus)
let vos_out_mv = 1000 * (vod_plus + vod_minus) / 2
let i_pair = @m.xpre.xmpairp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xpre.xmpairn.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran i_tail find i_pair at=2.99u
meas tran i_on avg i(vdd) from=2.5u to=2.99u
meas tran i_off avg i(vdd) from=0.5u to=0.99u
meas tran v_ibias_off find v(ibias) at=0.99u
meas tran v_ibias_on find v(ibias) at=2.99u
* settled: the differential output within 0.1 mV input-referred of its final value
let tolerance = 1e-4 * gain
let outside = abs(vod - vod_plus) gt tolerance
let late = time * outside * (time lt 2.99u)
let t_settle_ns = 1e9 * (vecmax(late) - 1.0005e-6)
let tail_ua = 1e6 * abs(i_tail)
let on_ua = -1e6 * i_on
let off_ua = -1e6 * i_off
echo "gain = $&gain"
echo "vos_out_mv = $&vos_out_mv"
echo "tail_ua = $&tail_ua"
echo "i_on_ua = $&on_ua"
echo "i_off_ua = $&off_ua"
echo "v_ibias_off = $&v_ibias_off"
echo "v_ibias_on = $&v_ibias_on"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
