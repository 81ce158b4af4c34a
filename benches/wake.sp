camber-sar wake: en and the bias rise at 0.5 us from the true off state, +0.3 V in
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/ctrl_io.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl.vvp"] delay=0.3n)
.param vd=0.3 rref=10 t_en=0.5u t_cut=1 t_back=2 t_last=3
.include $ROOT/benches/converter_bench.inc

.save v(done) v(code) v(ibias) v(en)
.control
tran 0.2n 5.4u 0 0.5n

* first three conversions
meas tran t1 when v(done)=0.8 rise=1
meas tran t2 when v(done)=0.8 rise=2
meas tran t3 when v(done)=0.8 rise=3
let r1 = t1 + 20n
let r2 = t2 + 20n
let r3 = t3 + 20n
meas tran c1 find v(code) at=$&r1
meas tran c2 find v(code) at=$&r2
meas tran c3 find v(code) at=$&r3
meas tran ibias_off find v(ibias) at=0.45u

* earliest conversion within 1 LSB of the settled (third) code
let tf = t3
if abs(c2 - c3) < 1.5
  let tf = t2
end
if abs(c1 - c3) < 1.5
  let tf = t1
end
let t_first_us = (tf - 0.5u) * 1e6
let t_done1_us = (t1 - 0.5u) * 1e6
let ibias_off_mv = ibias_off * 1e3
echo "t_first_us = $&t_first_us"
echo "t_done1_us = $&t_done1_us"
echo "code_first = $&c1"
echo "code_settled = $&c3"
echo "ibias_off_mv = $&ibias_off_mv"
.endc
.end
