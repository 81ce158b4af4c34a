latch bench: resolution time for a small input, and supply current in reset and with the clock gated

.param step=3m
.param common=0.6
.csparam supply={vdd}
.csparam step_size={step}

* SUPPLY, CLOCK AND ENABLE
Vdd vdd 0 {vdd}
Vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 30.25n 62.5n)
Rclock clock_source clk 50
Ven en_source 0 PWL(0 {vdd} 270n {vdd} 271n 0)
Ren en_source en 50

* INPUTS
* sign of inp - inn for the edges at 50, 112.5, 175 and 237.5 ns: -, +, -, +
Vinp inp_source 0 PWL(0 {common-step/2} 80n {common-step/2} 81n {common+step/2} 143n {common+step/2} 144n {common-step/2} 205n {common-step/2} 206n {common+step/2})
Vinn inn_source 0 PWL(0 {common+step/2} 80n {common+step/2} 81n {common-step/2} 143n {common-step/2} 144n {common+step/2} 205n {common+step/2} 206n {common-step/2})
* the preamplifier's output: about 30 kohm and 0.1 pF a side
Rinp inp_source inp 30k
Rinn inn_source inn 30k
Cinp inp 0 100f
Cinn inn 0 100f

* COMPARATOR LOAD
* the controller's receiver, as on cmp in the converter
.include $ROOT/spice/ctrl_io.spice

* DEVICE UNDER TEST
Xlatch inp inn clk en outp outn vdd 0 latch
Xloadp outp outp_b vdd 0 ctrl_receiver
Xloadn outn outn_b vdd 0 ctrl_receiver

.save v(clk) v(inp) v(inn) v(outp) v(outn) i(vdd) v(xlatch.decide_r) v(xlatch.decide_s)

.control

* a 20 ps print step left breakpoints too close together at the clock edges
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
* reset half just before the first edge, and the gated clock after en falls
meas tran i_reset avg i(vdd) from=30n to=49n
meas tran i_gated avg i(vdd) from=300n to=500n
meas tran q_cycle integ i(vdd) from=175n to=237.5n
let i_reset_na = -1e9 * i_reset
let i_gated_na = -1e9 * i_gated
let q_cycle_fc = -1e15 * q_cycle
let step_mv = 1000 * step_size
echo "step_mv = $&step_mv"
echo "t_resolve_p_ns = $&t_resolve_p_ns"
echo "t_resolve_n_ns = $&t_resolve_n_ns"
echo "t_resolve_ns = $&t_resolve_ns"
echo "i_reset_na = $&i_reset_na"
echo "i_gated_na = $&i_gated_na"
echo "q_cycle_fc = $&q_cycle_fc"
.endc
.end
