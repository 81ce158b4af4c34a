comparator offset: trip point of preamplifier and latch for one mismatch sample

.param common=0.3
.csparam supply={vdd}
* The default trtol of 7 lets the 1 ns step run over the latch's decision, which takes about 0.3 ns at
* ff_hot: a lone latch's trip then moved with its last decision by up to 110 mV. With these options a
* 1 ns step agrees with a 0.05 ns one within 0.05 mV.
.option trtol=1 reltol=1e-4
* KLU solver: less CPU a sample, same trip (design notes, Benches)
.option klu

* SUPPLIES, BIAS, CLOCK
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ibias 10u
Vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 30.25n 62.5n)
Rclock clock_source clk 50

* COMPARATOR LOAD
* the controller's receiver, as on cmp in the converter
.include $ROOT/spice/ctrl_io.spice

* COMPARATOR
* The input is a successive approximation of the trip: from the third edge on, each decision moves acc by
* a step against it, 4 mV halving each edge, as the converter's own search does, from the preamplifier's
* own offset (start, which the dc run sets). acc moves in a window
* 25 to 32 ns after the rising edge, after the latch's decision and while its equalizer holds the
* preamplifier's outputs together, as the converter's array moves after the clock's fall. The input
* then settles through 300 ohm into 9.5 pF (2.9 ns) for 30 ns before the next edge.
Vcm cm 0 {common}
Vstart start cm 0
Eshift search start acc 0 1
Vshift sp search 0
Rp sp xp 300
Rn cm xn 300
Cp xp 0 9.5p
Cn xn 0 9.5p
Xpre xp xn outp outn ibias en vdd 0 preamp
Xlatch outp outn clk en ibias cmpp cmpn vdd 0 latch
Xloadp cmpp cmpp_b vdd 0 ctrl_receiver
Xloadn cmpn cmpn_b vdd 0 ctrl_receiver

* SEARCH
* 9 steps of 4 mV to 4/256 mV reach +-8 mV around the preamplifier's offset, several times the latch's
* share over the preamplifier's gain; a trip at that reach's edge prints no offset. The window's area is
* 7 ns (6 ns flat, 1 ns edges). A decision of 1 (cmpp high) means the input is above the trip, so acc moves down.
.param step_first=4m search_start=200n search_steps=9 window_area=7n
Vwindow window 0 PULSE(0 1 {search_start} 1n 1n 6n 62.5n)
Bsearch 0 acc I = {1p / window_area} * v(window) * (time < {search_start + search_steps * 62.5n} ? 1 : 0)
+ * {step_first} * pow(0.5, max(0, floor((time - {search_start}) / 62.5n))) * (v(cmpp) > {vdd / 2} ? -1 : 1)
Cacc acc 0 1p
Racc acc 0 1e15

.control
* PREAMPLIFIER ALONE
* points at -2, 0 and +2 mV
save v(outp) v(outn)
dc vshift -0.002 0.002 0.002
let vod = v(outp) - v(outn)
let gain = (vod[2] - vod[0]) / 0.004
let vos_pre_mv = -1000 * vod[1] / gain
let output_cm = (v(outp)[1] + v(outn)[1]) / 2
set output_cm_text = "$&output_cm"
let start_v = vos_pre_mv / 1000
set start_text = "$&start_v"
set vos_pre_text = "$&vos_pre_mv"
set gain_text = "$&gain"
destroy all
delete all

* TRIP POINT
* acc after the last step lies within that step, 0.016 mV, of the trip; the run ends after the last window
alter vstart dc = $start_text
let t_stop = 200e-9 + 8 * 62.5e-9 + 10e-9
save v(acc) v(cmpp)
tran 1n $&t_stop
meas tran acc_end find v(acc) at=$&t_stop
set acc_text = "$&acc_end"
destroy all

let acc_end = $acc_text
let vos_mv = 1000 * ($start_text + acc_end)
let vos_pre_mv = $vos_pre_text
let gain = $gain_text
let output_cm = $output_cm_text
echo "gain = $&gain"
echo "output_cm = $&output_cm"
echo "vos_pre_mv = $&vos_pre_mv"
* within the last step of the reach's edge the trip may lie past it
if abs(acc_end) < 7.96e-3
  echo "vos_mv = $&vos_mv"
else
  echo "error: the trip lies at or past the search's reach of 8 mV around the preamplifier's offset"
end
.endc
.end
