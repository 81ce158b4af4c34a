comparator offset: trip point of preamplifier and latch for one mismatch sample

.param common=0.3
.csparam supply={vdd}

* SUPPLIES, BIAS, CLOCK
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ibias 10u
Vclock clock_source 0 PULSE(0 {vdd} 0.5u 1n 1n 30.25n 62.5n)
Rclock clock_source clk 50

* COMPARATOR LOAD
* the controller's receiver, as on cmp in the converter
.include $ROOT/spice/ctrl_io.spice

* COMPARATOR
* inp - inn ramps from -20 mV to +20 mV over 160 edges: 0.25 mV an edge
Vcm cm 0 {common}
Vramp ramp cm PWL(0 -20m 0.5u -20m 10.5u 20m)
Vshift sp ramp 0
Rp sp xp 300
Rn cm xn 300
Cp xp 0 9.5p
Cn xn 0 9.5p
Xpre xp xn outp outn ibias en vdd 0 preamp
Xlatch outp outn clk en cmpp cmpn vdd 0 latch
Xloadp cmpp cmpp_b vdd 0 ctrl_receiver
Xloadn cmpn cmpn_b vdd 0 ctrl_receiver

* LATCH ALONE
* its own mismatch draw at the preamplifier's output common mode, -60 mV to +60 mV
Vlatch_cm lcm 0 0.6
Vlatch_ramp lramp lcm PWL(0 -60m 0.5u -60m 10.5u 60m)
Rlp lramp lp 30k
Rln lcm ln 30k
Clp lp 0 100f
Cln ln 0 100f
Xlatch_alone lp ln clk en lcmpp lcmpn vdd 0 latch
Xloadp_alone lcmpp lcmpp_b vdd 0 ctrl_receiver
Xloadn_alone lcmpn lcmpn_b vdd 0 ctrl_receiver

.control
* PREAMPLIFIER ALONE
* Vshift cancels the ramp's starting -20 mV: points at -2, 0 and +2 mV
save v(outp) v(outn)
dc vshift 0.018 0.022 0.002
let vod = v(outp) - v(outn)
let gain = (vod[2] - vod[0]) / 0.004
let vos_pre_mv = -1000 * vod[1] / gain
let output_cm = (v(outp)[1] + v(outn)[1]) / 2
set output_cm_text = "$&output_cm"
set vos_pre_text = "$&vos_pre_mv"
set gain_text = "$&gain"
destroy all
delete all

* TRIP POINTS
* the trip is the first edge that decides 1; the offset is taken half a step below it
alter vshift dc = 0
alter vlatch_cm dc = $output_cm_text
save v(ramp) v(cm) v(lramp) v(lcm) v(cmpp) v(lcmpp)
tran 1n 10.6u
let half = supply / 2
* read at the sources: the latch's kickback moves its input nodes while it decides
let vid = v(ramp) - v(cm)
let lid = v(lramp) - v(lcm)
meas tran trip when v(cmpp)=half rise=1 from=0.55u
meas tran latch_trip when v(lcmpp)=half rise=1 from=0.55u
meas tran vid_trip find vid at=trip
meas tran lid_trip find lid at=latch_trip
let vos_mv = 1000 * vid_trip - 0.125
let vos_latch_mv = 1000 * lid_trip - 0.375
let vos_pre_mv = $vos_pre_text
let gain = $gain_text
let output_cm = $output_cm_text
echo "gain = $&gain"
echo "output_cm = $&output_cm"
echo "vos_pre_mv = $&vos_pre_mv"
echo "vos_latch_mv = $&vos_latch_mv"
echo "vos_mv = $&vos_mv"
.endc
.end
