switch and driver bench: bootstrap, top_reset and hold_sw Ron, driver settling, reset leakage

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref_source 0 {vrefp}
Rref vref_source vrefp 10

* PHASE BUFFERS
* Phases and bit controls pass through the controller's own output buffer.
.include $ROOT/spice/ctrl_io.spice

* PHASES
Von on_source 0 pulse(0 {vdd} 20n 1n 1n 300n 1u)
Xbuffer_on on_source on vdd 0 ctrl_buffer
Vrst rst_source 0 pulse({vdd} 0 50n 1n 1n 1u 2u)
Xbuffer_rst rst_source rst vdd 0 ctrl_buffer
Xbuffer_rst_on vdd rst_on vdd 0 ctrl_buffer
Xbuffer_rst_off 0 rst_off vdd 0 ctrl_buffer
Xbuffer_hold_on 0 hold_on vdd 0 ctrl_buffer
Xbuffer_hold_off vdd hold_off vdd 0 ctrl_buffer

* BOOTSTRAP RON, INPUT 0 TO 1.2 V
* Each copy has its output forced 10 mV under its input once the gate has boosted.
Vin0 in0 0 0
Vout0 out0 0 -0.01
Xboot0 in0 out0 on vdd 0 bootstrap
Vin1 in1 0 0.2
Vout1 out1 0 0.19
Xboot1 in1 out1 on vdd 0 bootstrap
Vin2 in2 0 0.4
Vout2 out2 0 0.39
Xboot2 in2 out2 on vdd 0 bootstrap
Vin3 in3 0 0.6
Vout3 out3 0 0.59
Xboot3 in3 out3 on vdd 0 bootstrap
Vin4 in4 0 0.8
Vout4 out4 0 0.79
Xboot4 in4 out4 on vdd 0 bootstrap
Vin5 in5 0 1.0
Vout5 out5 0 0.99
Xboot5 in5 out5 on vdd 0 bootstrap
Vin6 in6 0 1.2
Vout6 out6 0 1.19
Xboot6 in6 out6 on vdd 0 bootstrap

* TOP RESET RON AND OFF LEAKAGE
Vreset_on reset_on_x 0 0.01
Xreset_on reset_on_x reset_on_x rst_on vrefp 0 top_reset
Vreset_off reset_off_x 0 0.6
Xreset_off reset_off_x reset_off_x rst_off vrefp 0 top_reset

* HOLD SWITCH RON
Vhold hold_s 0 {vrefp-0.01}
Xhold hold_s hold_s hold_on vrefp 0 hold_sw

* UNIT CAPACITOR
* A 1 V/ns ramp on one unit gives its capacitance at this corner.
Vunit unit 0 pwl(0 0 10n 0 20n 10)
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* DRIVER SETTLING, 256-UNIT BIT
* The MSB bottom rises at 100 ns and falls again at 200 ns; the array floats on x with its sampling plates held at vrefp.
* Rising first keeps x above vss, as in a conversion.
Vmsb msb_source 0 pwl(0 {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd})
Xbuffer_msb msb_source msb_in vdd 0 ctrl_buffer
Xbuffer_low vdd low_in vdd 0 ctrl_buffer
Xbuffer_high 0 high_in vdd 0 ctrl_buffer
Xreset_array xp xn rst vrefp 0 top_reset
Xhold_array sp sn hold_on vrefp 0 hold_sw
Xarray xp xn sp sn p8 p7 p6 p5 p4 p3 p2 p1 p0 n8 n7 n6 n5 n4 n3 n2 n1 n0 0 cdac
Xdp8 msb_in p8 vrefp 0 driver weight=256
Xdp7 low_in p7 vrefp 0 driver weight=128
Xdp6 low_in p6 vrefp 0 driver weight=64
Xdp5 low_in p5 vrefp 0 driver weight=32
Xdp4 low_in p4 vrefp 0 driver weight=16
Xdp3 low_in p3 vrefp 0 driver weight=8
Xdp2 low_in p2 vrefp 0 driver weight=4
Xdp1 low_in p1 vrefp 0 driver weight=2
Xdp0 low_in p0 vrefp 0 driver weight=1
Xdn8 high_in n8 vrefp 0 driver weight=256
Xdn7 low_in n7 vrefp 0 driver weight=128
Xdn6 low_in n6 vrefp 0 driver weight=64
Xdn5 low_in n5 vrefp 0 driver weight=32
Xdn4 low_in n4 vrefp 0 driver weight=16
Xdn3 low_in n3 vrefp 0 driver weight=8
Xdn2 low_in n2 vrefp 0 driver weight=4
Xdn1 low_in n1 vrefp 0 driver weight=2
Xdn0 low_in n0 vrefp 0 driver weight=1

.control
save i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) v(xboot0.gate) v(xboot6.gate)
+ i(vreset_on) i(vreset_off) i(vhold) v(vrefp) v(hold_s) i(vunit) v(xp) v(p8)
tran 0.02n 300n

* BOOTSTRAP
meas tran i_boot0 find i(vout0) at=150n
meas tran i_boot1 find i(vout1) at=150n
meas tran i_boot2 find i(vout2) at=150n
meas tran i_boot3 find i(vout3) at=150n
meas tran i_boot4 find i(vout4) at=150n
meas tran i_boot5 find i(vout5) at=150n
meas tran i_boot6 find i(vout6) at=150n
let ron_boot_0v0 = 0.01/abs(i_boot0)
let ron_boot_0v2 = 0.01/abs(i_boot1)
let ron_boot_0v4 = 0.01/abs(i_boot2)
let ron_boot_0v6 = 0.01/abs(i_boot3)
let ron_boot_0v8 = 0.01/abs(i_boot4)
let ron_boot_1v0 = 0.01/abs(i_boot5)
let ron_boot_1v2 = 0.01/abs(i_boot6)
let ron_boot_max = max(ron_boot_0v0, max(ron_boot_0v2, max(ron_boot_0v4, max(ron_boot_0v6, max(ron_boot_0v8, max(ron_boot_1v0, ron_boot_1v2))))))
echo "ron_boot_0v0 = $&ron_boot_0v0"
echo "ron_boot_0v2 = $&ron_boot_0v2"
echo "ron_boot_0v4 = $&ron_boot_0v4"
echo "ron_boot_0v6 = $&ron_boot_0v6"
echo "ron_boot_0v8 = $&ron_boot_0v8"
echo "ron_boot_1v0 = $&ron_boot_1v0"
echo "ron_boot_1v2 = $&ron_boot_1v2"
echo "ron_boot_max = $&ron_boot_max"

* boosted gate rise, 10 to 90 % of its settled value, input at 0 V
meas tran gate_final find v(xboot0.gate) at=150n
let gate_10 = 0.1*gate_final
let gate_90 = 0.9*gate_final
meas tran t_gate_10 when v(xboot0.gate)=gate_10 rise=1
meas tran t_gate_90 when v(xboot0.gate)=gate_90 rise=1
let t_boost_ns = (t_gate_90 - t_gate_10)*1e9
meas tran gate_top find v(xboot6.gate) at=150n
echo "t_boost_ns = $&t_boost_ns"
echo "gate_boost_0v0 = $&gate_final"
echo "gate_boost_1v2 = $&gate_top"

* TOP RESET
meas tran i_reset_on find i(vreset_on) at=150n
let ron_reset = 0.01/abs(i_reset_on/2)
meas tran i_reset_off find i(vreset_off) at=290n
let leak_reset_na = abs(i_reset_off/2)*1e9
echo "ron_reset = $&ron_reset"
echo "leak_reset_na = $&leak_reset_na"

* HOLD SWITCH
meas tran i_unit find i(vunit) at=15n
let unit_ff = abs(i_unit)*1e-9*1e15
let cs_pf = 496*unit_ff*1e-3
meas tran i_hold find i(vhold) at=150n
meas tran vrefp_hold find v(vrefp) at=150n
meas tran sp_hold find v(hold_s) at=150n
let ron_hold = (vrefp_hold - sp_hold)/abs(i_hold/2)
let tau_hold_ns = ron_hold*cs_pf*1e-3
echo "unit_ff = $&unit_ff"
echo "ron_hold = $&ron_hold"
echo "tau_hold_ns = $&tau_hold_ns"

* DRIVER
* The bit's step at x over 256 is one comparator LSB; settled means within 1/4 of it.
meas tran x_before find v(xp) at=99n
meas tran x_high find v(xp) at=199n
meas tran x_low find v(xp) at=299n
let lsb_mv = abs(x_high - x_before)/256*1e3
let tolerance = abs(x_high - x_before)/1024
let error_rise = abs(v(xp) - x_high)
let error_fall = abs(v(xp) - x_low)
meas tran t_rise_settle when error_rise=tolerance fall=last from=100.5n to=199n
meas tran t_fall_settle when error_fall=tolerance fall=last from=200.5n to=299n
let t_settle_rise_ns = t_rise_settle*1e9 - 100.5
let t_settle_fall_ns = t_fall_settle*1e9 - 200.5
let t_settle_ns = max(t_settle_fall_ns, t_settle_rise_ns)
echo "lsb_mv = $&lsb_mv"
echo "t_settle_fall_ns = $&t_settle_fall_ns"
echo "t_settle_rise_ns = $&t_settle_rise_ns"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
