camber-sar abort: en cut in mid-frame and raised again, then cut after edge 13, -0.4 V in
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/ctrl_io.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl.vvp"] delay=0.3n)
* The cut times assume the first done at 2.044 us (edge 15 of the wake frame), which the deck prints.
* en falls 10 ns after edge 5 of frame 2 and rises 18 ns before its edge 12,
* then falls 10 ns after edge 13 of frame 4.
.param vd=-0.4 rref=10 t_en=0.2u t_cut=2.4275u t_back=2.8375u t_last=4.9275u
.include $ROOT/benches/converter_bench.inc

* KLU solver, as the converter benches
.option klu
.save v(done) v(busy) v(code)
.control
* 2 ns maximum step: counts of done and a code difference within the run, unchanged at tt and ss_cold
tran 0.2n 6.0875u 0 2n
meas tran t1 when v(done)=0.8 rise=1
meas tran vdone max v(done)
* the first code is read where the wake frame's done must have loaded it, so a wake frame that ends without
* done reads the code held from reset
meas tran c1 find v(code) at=2.0635u

* frame 2 (cut and raised again) must end without done
meas tran cut_area integ v(done) from=2.4875u to=3.4875u
* frame 3 converts without a wake count: its done is the first after the cut frame
meas tran t3 when v(done)=0.8 rise=1 from=3.4875u
let r3 = t3 + 20n
meas tran c3 find v(code) at=$&r3
* frame 4 (cut after edge 13) must end without done, and sleep keeps the code
meas tran late_area integ v(done) from=4.4875u to=6.0875u
meas tran c_sleep find v(code) at=5.9875u
meas tran busy_sleep find v(busy) at=5.9875u

let t_done1_us = t1 * 1e6
let cut_frame_dones = cut_area / (62.5n * vdone)
let late_cut_dones = late_area / (62.5n * vdone)
let t_frame3_us = (t3 - t1) * 1e6
let next_frame_code_diff = abs(c3 - c1)
let held_code_diff = abs(c_sleep - c3)
let busy_sleep_v = busy_sleep
echo "t_done1_us = $&t_done1_us"
echo "code_first = $&c1"
echo "cut_frame_dones = $&cut_frame_dones"
echo "t_frame3_us = $&t_frame3_us"
echo "next_frame_code_diff = $&next_frame_code_diff"
echo "late_cut_dones = $&late_cut_dones"
echo "held_code_diff = $&held_code_diff"
echo "busy_sleep_v = $&busy_sleep_v"
.endc
.end
