camber-sar powerdown: en low, clock running, bias off; mean supply current after reset
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/ctrl_io.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl.vvp"] delay=0.3n)
.param vd=0.3 rref=10 t_en=1 t_cut=2 t_back=3 t_last=4
.include $ROOT/benches/converter_bench.inc

.save v(busy) i(Vdd) i(Vref)
.control
tran 0.5n 3u 0 1n
meas tran busy_max max v(busy) from=1u to=3u
meas tran idd avg i(Vdd) from=1u to=3u
meas tran iref avg i(Vref) from=1u to=3u
let i_ua = -idd * 1e6
let iref_ua = -iref * 1e6
let busy_v = busy_max
echo "i_ua = $&i_ua"
echo "iref_ua = $&iref_ua"
echo "busy_max_v = $&busy_v"
.endc
.end
