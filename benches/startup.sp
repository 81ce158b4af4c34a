startup bench: the preamplifier's start-up loop with the host's bias absent after wake
* The loop holds ibias a little under its operating point until the host's current comes. Here no current comes
* for 3 us: the loop must settle, not ring on, and hold the tail running.

* SUPPLIES
Vdd vdd 0 {vdd}

* ENABLE through the controller's output buffer, as aon; en rises at 100 ns
.include $ROOT/spice/ctrl_io.spice
Ven en_source 0 PWL(0 0 100n 0 101n {vdd})
Xbuffer_en en_source en vdd 0 ctrl_buffer
Cwire_en en 0 15f

* HOST BIAS: absent; the pin carries its route
Cwire_ibias ibias 0 15f

* CLOCK through 50 ohm with 1 ns edges
Vclock clock_source 0 PULSE(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Rclock clock_source clk 50

* INPUTS: x near its conversion common mode, through the array's 300 ohm and 9.5 pF
Vcm cm 0 0.3
Vdp sp cm 0.001
Vdn cm sn 0.001
Rp sp xp 300
Rn sn xn 300
Cp xp 0 9.5p
Cn xn 0 9.5p

Xpre xp xn outp outn ibias en vdd 0 preamp
Xlatch outp outn clk en ibias cmpp cmpn vdd 0 latch
Xloadp cmpp cmpp_b vdd 0 ctrl_receiver
Xloadn cmpn cmpn_b vdd 0 ctrl_receiver

.save v(ibias) v(xpre.startn) v(xpre.tail)
.control
tran 0.5n 3.1u 0 1n
* settling: the last time ibias was 5 mV or more from its level at the run's end
meas tran ibias_final find v(ibias) at=3.1u
meas tran ripple_late pp v(ibias) from=2.6u to=3.1u
meas tran ripple_due pp v(ibias) from=0.7u to=0.9u
meas tran startn_final find v(xpre.startn) at=3.1u
meas tran tail_final find v(xpre.tail) at=3.1u
let off = abs(v(ibias) - ibias_final) ge 5m
let settle = 0
let k = 0
while k lt length(off)
  if off[k] gt 0.5
    let settle = time[k]
  end
  let k = k + 1
end
let settle_ns = (settle - 100n) * 1e9
let ripple_late_mv = ripple_late * 1e3
let ripple_due_mv = ripple_due * 1e3
echo "ibias_level_v = $&ibias_final"
echo "startn_v = $&startn_final"
echo "tail_v = $&tail_final"
echo "settle_ns = $&settle_ns"
echo "ripple_due_mv = $&ripple_due_mv"
echo "ripple_late_mv = $&ripple_late_mv"
.endc
.end
