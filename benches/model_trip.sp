model block run: the comparator's trip at four common modes across the conversion, no mismatch

.csparam supply={vdd}
* as in the offset bench: the 1 ns step must not run over the latch's decision
.option trtol=1 reltol=1e-4
* KLU solver: less CPU, same trips
.option klu

* SUPPLIES, CLOCK
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 30.25n 62.5n)
Rclock clock_source clk 50
.include $ROOT/spice/ctrl_io.spice

* SEARCH
* The offset bench's search, one copy a common mode: from the third edge each decision moves acc
* 16 mV against it, halving each edge, in a window 25 to 32 ns after the rising edge, and the input
* settles through 300 ohm into 9.5 pF before the next edge. A decision of 1 moves acc down.
.param step_first=16m search_start=200n search_steps=11 window_area=7n
Vwindow window 0 PULSE(0 1 {search_start} 1n 1n 6n 62.5n)

* COMPARATOR AT 0.14 V
Vcm0 cm0 0 0.14
Eshift0 xp0 cm0 acc0 0 1
Rp0 xp0 inp0 300
Rn0 cm0 inn0 300
Cp0 inp0 0 9.5p
Cn0 inn0 0 9.5p
Ibias0 vdd ibias0 10u
Xpre0 inp0 inn0 outp0 outn0 ibias0 en vdd 0 preamp
Xlatch0 outp0 outn0 clk en ibias0 cmpp0 cmpn0 vdd 0 latch
Xloadp0 cmpp0 cmpp_b0 vdd 0 ctrl_receiver
Xloadn0 cmpn0 cmpn_b0 vdd 0 ctrl_receiver
Bsearch0 0 acc0 I = {1p / window_area} * v(window) * (time < {search_start + search_steps * 62.5n} ? 1 : 0)
+ * {step_first} * pow(0.5, max(0, floor((time - {search_start}) / 62.5n))) * (v(cmpp0) > {vdd / 2} ? -1 : 1)
Cacc0 acc0 0 1p
Racc0 acc0 0 1e15

* COMPARATOR AT 0.24 V
Vcm1 cm1 0 0.24
Eshift1 xp1 cm1 acc1 0 1
Rp1 xp1 inp1 300
Rn1 cm1 inn1 300
Cp1 inp1 0 9.5p
Cn1 inn1 0 9.5p
Ibias1 vdd ibias1 10u
Xpre1 inp1 inn1 outp1 outn1 ibias1 en vdd 0 preamp
Xlatch1 outp1 outn1 clk en ibias1 cmpp1 cmpn1 vdd 0 latch
Xloadp1 cmpp1 cmpp_b1 vdd 0 ctrl_receiver
Xloadn1 cmpn1 cmpn_b1 vdd 0 ctrl_receiver
Bsearch1 0 acc1 I = {1p / window_area} * v(window) * (time < {search_start + search_steps * 62.5n} ? 1 : 0)
+ * {step_first} * pow(0.5, max(0, floor((time - {search_start}) / 62.5n))) * (v(cmpp1) > {vdd / 2} ? -1 : 1)
Cacc1 acc1 0 1p
Racc1 acc1 0 1e15

* COMPARATOR AT 0.34 V
Vcm2 cm2 0 0.34
Eshift2 xp2 cm2 acc2 0 1
Rp2 xp2 inp2 300
Rn2 cm2 inn2 300
Cp2 inp2 0 9.5p
Cn2 inn2 0 9.5p
Ibias2 vdd ibias2 10u
Xpre2 inp2 inn2 outp2 outn2 ibias2 en vdd 0 preamp
Xlatch2 outp2 outn2 clk en ibias2 cmpp2 cmpn2 vdd 0 latch
Xloadp2 cmpp2 cmpp_b2 vdd 0 ctrl_receiver
Xloadn2 cmpn2 cmpn_b2 vdd 0 ctrl_receiver
Bsearch2 0 acc2 I = {1p / window_area} * v(window) * (time < {search_start + search_steps * 62.5n} ? 1 : 0)
+ * {step_first} * pow(0.5, max(0, floor((time - {search_start}) / 62.5n))) * (v(cmpp2) > {vdd / 2} ? -1 : 1)
Cacc2 acc2 0 1p
Racc2 acc2 0 1e15

* COMPARATOR AT 0.44 V
Vcm3 cm3 0 0.44
Eshift3 xp3 cm3 acc3 0 1
Rp3 xp3 inp3 300
Rn3 cm3 inn3 300
Cp3 inp3 0 9.5p
Cn3 inn3 0 9.5p
Ibias3 vdd ibias3 10u
Xpre3 inp3 inn3 outp3 outn3 ibias3 en vdd 0 preamp
Xlatch3 outp3 outn3 clk en ibias3 cmpp3 cmpn3 vdd 0 latch
Xloadp3 cmpp3 cmpp_b3 vdd 0 ctrl_receiver
Xloadn3 cmpn3 cmpn_b3 vdd 0 ctrl_receiver
Bsearch3 0 acc3 I = {1p / window_area} * v(window) * (time < {search_start + search_steps * 62.5n} ? 1 : 0)
+ * {step_first} * pow(0.5, max(0, floor((time - {search_start}) / 62.5n))) * (v(cmpp3) > {vdd / 2} ? -1 : 1)
Cacc3 acc3 0 1p
Racc3 acc3 0 1e15

.control
* acc after the last step lies within that step, 0.016 mV, of the trip; the run ends after the last window
let t_stop = 200e-9 + 10 * 62.5e-9 + 10e-9
save v(acc0) v(acc1) v(acc2) v(acc3)
tran 1n $&t_stop
meas tran trip0 find v(acc0) at=$&t_stop
let trip_mv = 1000 * trip0
echo "trip_mv_0v14 = $&trip_mv"
meas tran trip1 find v(acc1) at=$&t_stop
let trip_mv = 1000 * trip1
echo "trip_mv_0v24 = $&trip_mv"
meas tran trip2 find v(acc2) at=$&t_stop
let trip_mv = 1000 * trip2
echo "trip_mv_0v34 = $&trip_mv"
meas tran trip3 find v(acc3) at=$&t_stop
let trip_mv = 1000 * trip3
echo "trip_mv_0v44 = $&trip_mv"
.endc
.end
