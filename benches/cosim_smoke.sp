controller co-simulation smoke test: wake, frame timing, code and abort in ngspice

.include $ROOT/spice/ctrl_io.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl.vvp"] delay=0.3n)

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK AND HOST
* 16 MHz, falling edges at 31.75 ns + k*62.5 ns; en rises at 0.5 us and falls in the fourth frame
Vclk clk_source 0 PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
Rclk clk_source clk 100
Vrst rst_n_source 0 PWL(0 0 200n 0 201n {vdd})
Rrst rst_n_source rst_n 100
Ven en_source 0 PWL(0 0 500n 0 501n {vdd} 4350n {vdd} 4351n 0)
Ren en_source en 100

* COMPARATOR
* toggles just after each rising edge, as a latch output would, so decisions alternate
Vcmp cmp_source 0 PULSE(0 {vdd} 63n 1n 1n 61.5n 125n)
Rcmp cmp_source cmp 100

* CONTROLLER
Xctrl clk rst_n en cmp trk rst holdb aon pdrv8 pdrv7 pdrv6 pdrv5 pdrv4 pdrv3 pdrv2 pdrv1 pdrv0
+ ndrv8 ndrv7 ndrv6 ndrv5 ndrv4 ndrv3 ndrv2 ndrv1 ndrv0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done busy vdd 0 sar_ctrl

* LOADS
* estimated gate load of the next stage on every analog-facing output
Ctrk trk 0 20f
Crst rst 0 30f
Choldb holdb 0 20f
Caon aon 0 20f
Cpdrv8 pdrv8 0 20f
Cpdrv7 pdrv7 0 10f
Cpdrv6 pdrv6 0 5f
Cpdrv5 pdrv5 0 5f
Cpdrv4 pdrv4 0 5f
Cpdrv3 pdrv3 0 5f
Cpdrv2 pdrv2 0 5f
Cpdrv1 pdrv1 0 5f
Cpdrv0 pdrv0 0 5f
Cndrv8 ndrv8 0 20f
Cndrv7 ndrv7 0 10f
Cndrv6 ndrv6 0 5f
Cndrv5 ndrv5 0 5f
Cndrv4 ndrv4 0 5f
Cndrv3 ndrv3 0 5f
Cndrv2 ndrv2 0 5f
Cndrv1 ndrv1 0 5f
Cndrv0 ndrv0 0 5f

.save v(vdd) v(en) v(trk) v(rst) v(holdb) v(aon) v(pdrv8) v(ndrv8) v(done) v(busy)
.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 0.2n 5.6u
let half = v(vdd)[0] / 2
let low_10 = v(vdd)[0] * 0.1
let high_90 = v(vdd)[0] * 0.9

* WAKE AND FRAME
meas tran t_en when v(en)=half rise=1
meas tran t_busy when v(busy)=half rise=1
meas tran t_done1 when v(done)=half rise=1
meas tran t_done2 when v(done)=half rise=2
meas tran t_done3 when v(done)=half rise=3
meas tran t_done_end when v(done)=half fall=1
let wake_us = (t_done1 - t_en) * 1e6
let busy_ns = (t_busy - t_en) * 1e9
let frame_ns = (t_done2 - t_done1) * 1e9
let done_ns = (t_done_end - t_done1) * 1e9

* TRACKING: first frame has the wake count
meas tran t_trk1_on when v(trk)=half rise=1
meas tran t_trk1_off when v(trk)=half fall=1
meas tran t_trk2_on when v(trk)=half rise=2
meas tran t_trk2_off when v(trk)=half fall=2
meas tran t_rst_off when v(rst)=half fall=2
meas tran t_hold_on when v(holdb)=half fall=2
let trk_first_ns = (t_trk1_off - t_trk1_on) * 1e9
let trk_ns = (t_trk2_off - t_trk2_on) * 1e9
let sample_after_trk_ns = (t_rst_off - t_trk2_on) * 1e9
let hold_after_trk_ns = (t_hold_on - t_trk2_on) * 1e9

* EDGES SEEN BY THE ANALOG BLOCKS
meas tran trk_rise_10 when v(trk)=low_10 rise=2
meas tran trk_rise_90 when v(trk)=high_90 rise=2
let trk_rise_ns = (trk_rise_90 - trk_rise_10) * 1e9

* CODE AT THE FIRST DONE
let code_first = 0
let bit_weight = 512
foreach bit code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
  meas tran level_$bit find v($bit) at=$&t_done1+20n
  let code_first = code_first + bit_weight * (level_$bit gt half)
  let bit_weight = bit_weight / 2
end

* ABORT: en falls in the fourth frame, so no fourth done and busy falls at its end
meas tran t_en_off when v(en)=half fall=1
meas tran t_busy_off when v(busy)=half fall=1
meas tran t_aon_off when v(aon)=half fall=1
meas tran done_after_en_off max v(done) from=4.36u to=5.6u
let busy_off_us = (t_busy_off - t_en_off) * 1e6
let aon_after_busy_ns = (t_aon_off - t_busy_off) * 1e9

echo "busy_ns = $&busy_ns"
echo "wake_us = $&wake_us"
echo "frame_ns = $&frame_ns"
echo "done_ns = $&done_ns"
echo "trk_first_ns = $&trk_first_ns"
echo "trk_ns = $&trk_ns"
echo "sample_after_trk_ns = $&sample_after_trk_ns"
echo "hold_after_trk_ns = $&hold_after_trk_ns"
echo "trk_rise_ns = $&trk_rise_ns"
echo "code_first = $&code_first"
echo "busy_off_us = $&busy_off_us"
echo "aon_after_busy_ns = $&aon_after_busy_ns"
echo "done_after_en_off_v = $&done_after_en_off"
.endc
.end
