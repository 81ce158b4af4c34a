camber-sar power: 8 conversions at 1 MS/s after wake, supply with bias plus reference
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/ctrl_io.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl.vvp"] delay=0.3n)
.param vd=0.3 rref=10 t_en=0.2u t_cut=1 t_back=2 t_last=3
.include $ROOT/benches/converter_bench.inc

* KLU solver: power as with the default within 0.05 %; a 2 ns maximum step moved it by 0.9 %
.option klu
.save v(done) v(vdd) v(vrefp) i(Vdd) i(Vref)
.control
tran 0.2n 10.3u 0 0.5n

* from the first done to the ninth: eight whole frames
meas tran t1 when v(done)=0.8 rise=1
meas tran t9 when v(done)=0.8 rise=9
meas tran idd avg i(Vdd) from=$&t1 to=$&t9
meas tran iref avg i(Vref) from=$&t1 to=$&t9
meas tran vsupply avg v(vdd) from=$&t1 to=$&t9
meas tran vreference avg v(vrefp) from=$&t1 to=$&t9
let frames_per_us = 8 / ((t9 - t1) * 1e6)
let p_vdd_uw = -idd * vsupply * 1e6
let p_ref_uw = -iref * vreference * 1e6
let p_uw = p_vdd_uw + p_ref_uw
echo "p_uw = $&p_uw"
echo "p_vdd_uw = $&p_vdd_uw"
echo "p_ref_uw = $&p_ref_uw"
echo "rate_msps = $&frames_per_us"
.endc
.end
