model block run: bootstrap and top_reset on-resistance, hold_sw, unit capacitor, loads on x and sp

.csparam supply={vdd}
.csparam reference={vrefp}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref_source 0 {vrefp}
Rref vref_source vrefp 10

* PHASE BUFFERS
.include $ROOT/spice/ctrl_io.spice
Von on_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 300n 1u)
Xbuffer_on on_source on vdd 0 ctrl_buffer
Xbuffer_rst_on vdd rst_on vdd 0 ctrl_buffer
Xbuffer_rst_off 0 rst_off vdd 0 ctrl_buffer
Xbuffer_hold_on 0 hold_on vdd 0 ctrl_buffer
Xbuffer_hold_off vdd hold_off vdd 0 ctrl_buffer

* BOOTSTRAP, INPUT 0 TO 1.2 V
* each output is held 10 mV under its input once the gate has boosted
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

* TOP RESET AND HOLD, ON
Vreset_on reset_x 0 0.01
Xreset_on reset_x reset_x rst_on vrefp 0 top_reset
Vhold_on hold_s 0 {vrefp-0.01}
Xhold_on hold_s hold_s hold_on vrefp 0 hold_sw

* LOADS OFF THE ARRAY, AC PROBES
* x: the reset pair off at the conversion common mode, and the preamplifier's input with the latch behind it
Vprobe_reset probe_reset 0 dc 0.3 ac 0
Xreset_off probe_reset probe_reset_n rst_off vrefp 0 top_reset
Vreset_off_n probe_reset_n 0 0.3
Vprobe_pre probe_pre pre_common dc 0 ac 0
Vpre_common pre_common 0 0.3
Ibias vdd ibias 10u
Xpre probe_pre pre_common pre_p pre_n ibias vdd vdd 0 preamp
Xlatch pre_p pre_n 0 vdd ibias cmpp cmpn vdd 0 latch
Xloadp cmpp cmpp_b vdd 0 ctrl_receiver
Xloadn cmpn cmpn_b vdd 0 ctrl_receiver
* sp: the hold pair off at mid input, and the bootstrap off
Vprobe_plate probe_plate 0 dc 0.6 ac 0
Xhold_off probe_plate probe_plate_n hold_off vrefp 0 hold_sw
Vhold_off_n probe_plate_n 0 0.6
Vplate_in plate_in 0 0.6
Xboot_off plate_in probe_plate 0 vdd 0 bootstrap
* one array unit
Vprobe_unit probe_unit 0 dc 0 ac 0
XCunit probe_unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
save i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vreset_on) i(vhold_on) v(vrefp) v(on_source) v(xboot3.gate)
tran 0.5n 200n

* BOOTSTRAP
meas tran i_boot0 find i(vout0) at=190n
meas tran i_boot1 find i(vout1) at=190n
meas tran i_boot2 find i(vout2) at=190n
meas tran i_boot3 find i(vout3) at=190n
meas tran i_boot4 find i(vout4) at=190n
meas tran i_boot5 find i(vout5) at=190n
meas tran i_boot6 find i(vout6) at=190n
let ron_boot_0v0 = 0.01/abs(i_boot0)
let ron_boot_0v2 = 0.01/abs(i_boot1)
let ron_boot_0v4 = 0.01/abs(i_boot2)
let ron_boot_0v6 = 0.01/abs(i_boot3)
let ron_boot_0v8 = 0.01/abs(i_boot4)
let ron_boot_1v0 = 0.01/abs(i_boot5)
let ron_boot_1v2 = 0.01/abs(i_boot6)
echo "ron_boot_0v0 = $&ron_boot_0v0"
echo "ron_boot_0v2 = $&ron_boot_0v2"
echo "ron_boot_0v4 = $&ron_boot_0v4"
echo "ron_boot_0v6 = $&ron_boot_0v6"
echo "ron_boot_0v8 = $&ron_boot_0v8"
echo "ron_boot_1v0 = $&ron_boot_1v0"
echo "ron_boot_1v2 = $&ron_boot_1v2"

* turn-on: from the on edge to the boosted gate at 90 % of its final rise, input at 0.6 V
let half = supply / 2
meas tran t_on_edge when v(on_source)=half rise=1
meas tran gate_start find v(xboot3.gate) at=19n
meas tran gate_final find v(xboot3.gate) at=190n
let gate_90 = gate_start + 0.9 * (gate_final - gate_start)
meas tran t_gate_90 when v(xboot3.gate)=gate_90 rise=1
let t_on_ns = (t_gate_90 - t_on_edge) * 1e9
echo "t_on_ns = $&t_on_ns"

* TOP RESET AND HOLD
meas tran i_reset find i(vreset_on) at=190n
let ron_reset = 0.01/abs(i_reset/2)
meas tran i_hold find i(vhold_on) at=190n
meas tran vrefp_hold find v(vrefp) at=190n
let ron_hold = (vrefp_hold - (reference - 0.01))/abs(i_hold/2)
echo "ron_reset = $&ron_reset"
echo "ron_hold = $&ron_hold"
destroy all
delete all

* CAPACITANCES AT 10 MHZ
* one probe at a time; each reads the imaginary part of its source's current
alter vprobe_unit acmag = 1
ac lin 1 10meg 10meg
let unit_ff = abs(imag(i(vprobe_unit))) / (2 * pi * 10e6) * 1e15
echo "unit_ff = $&unit_ff"
destroy all
alter vprobe_unit acmag = 0
alter vprobe_reset acmag = 1
ac lin 1 10meg 10meg
let reset_off_ff = abs(imag(i(vprobe_reset))) / (2 * pi * 10e6) * 1e15
echo "reset_off_ff = $&reset_off_ff"
destroy all
alter vprobe_reset acmag = 0
alter vprobe_pre acmag = 1
ac lin 1 10meg 10meg
let preamp_in_ff = abs(imag(i(vprobe_pre))) / (2 * pi * 10e6) * 1e15
echo "preamp_in_ff = $&preamp_in_ff"
destroy all
alter vprobe_pre acmag = 0
alter vprobe_plate acmag = 1
ac lin 1 10meg 10meg
let plate_off_ff = abs(imag(i(vprobe_plate))) / (2 * pi * 10e6) * 1e15
echo "plate_off_ff = $&plate_off_ff"
.endc
.end
