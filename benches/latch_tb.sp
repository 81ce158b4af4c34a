latch bench: resolution time for a small input, memory of the last decision, and supply current in reset and with the clock gated

.param step=3m
.param common=0.3
.param large=30m
.csparam supply={vdd}
.csparam step_size={step}
* the default trtol of 7 lets a step run over the latch's decision (offset bench)
.option trtol=1 reltol=1e-4

* SUPPLY, CLOCK AND ENABLE
Vdd vdd 0 {vdd}
Vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 30.25n 62.5n)
Rclock clock_source clk 50
Ven en_source 0 PWL(0 {vdd} 270n {vdd} 271n 0)
Ren en_source en 50

* INPUT LEVEL
* the preamplifier's output common mode at the conversion common mode, set after its operating point
Vdd_level vdd_level 0 {vdd}
Ven_level en_level 0 {vdd}
Ibias vdd_level ibias 10u
Vcm cm 0 {common}
Xpre cm cm preamp_outp preamp_outn ibias en_level vdd_level 0 preamp
Vlevel level 0 0.4
* the latch's bias, from a preamplifier that sleeps with en as in the converter; the host's current stops with it
Ibias_latch vdd_level ibias_latch PWL(0 10u 270n 10u 271n 0)
Xbias cm cm bias_outp bias_outn ibias_latch en vdd_level 0 preamp

* INPUTS
* sign of inp - inn for the edges at 50, 112.5, 175 and 237.5 ns: -, +, -, +
Vinp inp_source level PWL(0 {-step/2} 80n {-step/2} 81n {step/2} 143n {step/2} 144n {-step/2} 205n {-step/2} 206n {step/2})
Vinn inn_source level PWL(0 {step/2} 80n {step/2} 81n {-step/2} 143n {-step/2} 144n {step/2} 205n {step/2} 206n {-step/2})
* the preamplifier's output: 33 to 39 kohm and 110 to 125 fF a side over the corners, its 9 fF route
* included (AC into its outputs at x = 0.3 V)
Rinp inp_source inp 38k
Rinn inn_source inn 38k
Cinp inp 0 110f
Cinn inn 0 110f

* COMPARATOR LOAD
* the controller's receiver, as on cmp in the converter
.include $ROOT/spice/ctrl_io.spice

* DEVICE UNDER TEST
Xlatch inp inn clk en ibias_latch outp outn vdd 0 latch
Xloadp outp outp_b vdd 0 ctrl_receiver
Xloadn outn outn_b vdd 0 ctrl_receiver

* MEMORY
* Four copies on a supply of their own, valid with no mismatch only, where the copies are alike. Two
* take ramps of 0.05 mV an edge from -1 to +1 mV and back, so every decision follows one of the same
* sign. Two take the same rising ramp on even edges and +large or -large on odd ones, so every even
* decision follows a clear 1 or a clear 0, as in a conversion; inputs move 32 ns after an edge, as x
* moves when the controller switches the array at the clock's fall.
Vdd_memory vdd_memory 0 {vdd}
Ven_memory en_memory 0 {vdd}
Vclock_memory clock_memory_source 0 PULSE(0 {vdd} 50n 1n 1n 30.25n 62.5n)
Rclock_memory clock_memory_source clk_memory 50
Vrise rise level PWL(0 -1m 175n -1m 2.675u 1m)
Vfall fall level PWL(0 1m 175n 1m 2.675u -1m)
Vslow slow level PWL(0 -1m 175n -1m 5.175u 1m)
Vafter_high after_high slow PULSE(0 {large} 82n 1n 1n 61.5n 125n)
Vafter_low after_low slow PULSE(0 {-large} 82n 1n 1n 61.5n 125n)
Rrise_p rise rise_p 38k
Rfall_p fall fall_p 38k
Rhigh_p after_high high_p 38k
Rlow_p after_low low_p 38k
Rrise_n level rise_n 38k
Rfall_n level fall_n 38k
Rhigh_n level high_n 38k
Rlow_n level low_n 38k
Crise_p rise_p 0 110f
Cfall_p fall_p 0 110f
Chigh_p high_p 0 110f
Clow_p low_p 0 110f
Crise_n rise_n 0 110f
Cfall_n fall_n 0 110f
Chigh_n high_n 0 110f
Clow_n low_n 0 110f
Xrise rise_p rise_n clk_memory en_memory ibias rise_outp rise_outn vdd_memory 0 latch
Xfall fall_p fall_n clk_memory en_memory ibias fall_outp fall_outn vdd_memory 0 latch
Xhigh high_p high_n clk_memory en_memory ibias high_outp high_outn vdd_memory 0 latch
Xlow low_p low_n clk_memory en_memory ibias low_outp low_outn vdd_memory 0 latch
Xload_rise_p rise_outp rise_outp_b vdd_memory 0 ctrl_receiver
Xload_rise_n rise_outn rise_outn_b vdd_memory 0 ctrl_receiver
Xload_fall_p fall_outp fall_outp_b vdd_memory 0 ctrl_receiver
Xload_fall_n fall_outn fall_outn_b vdd_memory 0 ctrl_receiver
Xload_high_p high_outp high_outp_b vdd_memory 0 ctrl_receiver
Xload_high_n high_outn high_outn_b vdd_memory 0 ctrl_receiver
Xload_low_p low_outp low_outp_b vdd_memory 0 ctrl_receiver
Xload_low_n low_outn low_outn_b vdd_memory 0 ctrl_receiver

.control
* INPUT LEVEL
op
let level_value = (v(preamp_outp) + v(preamp_outn)) / 2
set level_text = "$&level_value"
destroy all
alter vlevel dc = $level_text

* RESOLUTION AND CURRENT
* a 20 ps print step left breakpoints too close together at the clock edges
save v(clk) v(outp) v(outn) i(vdd)
tran 0.1n 500n
let half = supply / 2
meas tran clock_rise2 when v(clk)=half rise=2
meas tran clock_rise3 when v(clk)=half rise=3
meas tran outp_rise when v(outp)=half rise=1 from=100n
meas tran outn_rise when v(outn)=half rise=1 from=160n
let t_resolve_p_ns = 1e9 * (outp_rise - clock_rise2)
let t_resolve_n_ns = 1e9 * (outn_rise - clock_rise3)
let t_resolve_ns = max(t_resolve_p_ns, t_resolve_n_ns)
* a decision must land in the same high half
if t_resolve_p_ns lt 0 or t_resolve_p_ns gt 31 or t_resolve_n_ns lt 0 or t_resolve_n_ns gt 31
  echo "error: no decision within the high half"
end
* reset half just before the first edge, the decided latch late in a high half, and the gated clock after en falls
meas tran i_reset avg i(vdd) from=30n to=49n
meas tran i_held avg i(vdd) from=199n to=205n
meas tran i_gated avg i(vdd) from=300n to=500n
meas tran q_cycle integ i(vdd) from=175n to=237.5n
set t_resolve_p_text = "$&t_resolve_p_ns"
set t_resolve_n_text = "$&t_resolve_n_ns"
set t_resolve_text = "$&t_resolve_ns"
let i_reset_na = -1e9 * i_reset
let i_held_na = -1e9 * i_held
let i_gated_na = -1e9 * i_gated
let q_cycle_fc = -1e15 * q_cycle
set i_reset_text = "$&i_reset_na"
set i_held_text = "$&i_held_na"
set i_gated_text = "$&i_gated_na"
set q_cycle_text = "$&q_cycle_fc"
destroy all

* MEMORY
save v(rise) v(fall) v(slow) v(level) v(rise_outp) v(fall_outp) v(high_outp) v(low_outp)
tran 1n 5.25u
let half = supply / 2
let rise_input = v(rise) - v(level)
let fall_input = v(fall) - v(level)
let slow_input = v(slow) - v(level)
meas tran rise_trip when v(rise_outp)=half rise=1 from=200n
meas tran fall_trip when v(fall_outp)=half fall=1 from=200n
* the edge that decided, and half an edge's step back towards the ramp's start
let rise_edge = 50e-9 + 62.5e-9 * floor((rise_trip - 50e-9) / 62.5e-9)
let fall_edge = 50e-9 + 62.5e-9 * floor((fall_trip - 50e-9) / 62.5e-9)
meas tran rise_at_edge find rise_input at=$&rise_edge
meas tran fall_at_edge find fall_input at=$&fall_edge
let rise_mv = 1000 * rise_at_edge - 0.025
let fall_mv = 1000 * fall_at_edge + 0.025
* even edges only, from the fourth: the first that decides 1 after a 1, and after a 0
let after_high_mv = 0
let after_low_mv = 0
let found_high = 0
let found_low = 0
let edge = 4
while edge le 82
  let t_edge = 50e-9 + edge * 62.5e-9
  let t_held = t_edge + 50e-9
  meas tran high_held find v(high_outp) at=$&t_held
  meas tran low_held find v(low_outp) at=$&t_held
  meas tran slow_at_edge find slow_input at=$&t_edge
  if found_high = 0 and high_held gt half
    let after_high_mv = 1000 * slow_at_edge - 0.025
    let found_high = 1
  end
  if found_low = 0 and low_held gt half
    let after_low_mv = 1000 * slow_at_edge - 0.025
    let found_low = 1
  end
  let edge = edge + 2
end
if found_high = 0 or found_low = 0
  echo "error: no trip within the ramp after a large input"
end
* rising trip less falling trip, and trip after a 0 less trip after a 1: positive when a decision favours the last one
let memory_mv = rise_mv - fall_mv
let memory_large_mv = after_low_mv - after_high_mv

let level = $level_text
let step_mv = 1000 * step_size
let t_resolve_p_ns = $t_resolve_p_text
let t_resolve_n_ns = $t_resolve_n_text
let t_resolve_ns = $t_resolve_text
let i_reset_na = $i_reset_text
let i_held_na = $i_held_text
let i_gated_na = $i_gated_text
let q_cycle_fc = $q_cycle_text
echo "level = $&level"
echo "step_mv = $&step_mv"
echo "t_resolve_p_ns = $&t_resolve_p_ns"
echo "t_resolve_n_ns = $&t_resolve_n_ns"
echo "t_resolve_ns = $&t_resolve_ns"
echo "i_reset_na = $&i_reset_na"
echo "i_held_na = $&i_held_na"
echo "i_gated_na = $&i_gated_na"
echo "q_cycle_fc = $&q_cycle_fc"
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "memory_mv = $&memory_mv"
echo "after_high_mv = $&after_high_mv"
echo "after_low_mv = $&after_low_mv"
echo "memory_large_mv = $&memory_large_mv"
.endc
.end
