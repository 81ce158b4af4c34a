comparator offset: trip point of preamplifier and latch for one mismatch sample

.param common=0.3
.csparam supply={vdd}
* The default trtol of 7 lets the 1 ns step run over the latch's decision, which takes about 0.3 ns at
* ff_hot: the lone latch's trip then moved with its last decision by up to 110 mV. With these options a
* 1 ns step agrees with a 0.05 ns one within 0.05 mV.
.option trtol=1 reltol=1e-4

* SUPPLIES, BIAS, CLOCK
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ibias 10u
Vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 30.25n 62.5n)
Rclock clock_source clk 50

* COMPARATOR LOAD
* the controller's receiver, as on cmp in the converter
.include $ROOT/spice/ctrl_io.spice

* COMPARATOR
* each transient sets the ramps anew; the first two edges hold the start
Vcm cm 0 {common}
Vramp ramp cm PWL(0 0 175n 0)
Vshift sp ramp 0
Rp sp xp 300
Rn cm xn 300
Cp xp 0 9.5p
Cn xn 0 9.5p
Xpre xp xn outp outn ibias en vdd 0 preamp
Xlatch outp outn clk en cmpp cmpn vdd 0 latch
Xloadp cmpp cmpp_b vdd 0 ctrl_receiver
Xloadn cmpn cmpn_b vdd 0 ctrl_receiver

* LATCH ALONE
* its own mismatch draw at this sample's preamplifier output level, from a source like the preamplifier's
* output: 33 to 39 kohm and 110 to 125 fF a side over the corners, its 9 fF route included (AC into its
* outputs at x = 0.3 V)
Vlatch_cm lcm 0 0.4
Vlatch_ramp lramp lcm PWL(0 0 175n 0)
Rlp lramp lp 38k
Rln lcm ln 38k
Clp lp 0 110f
Cln ln 0 110f
Xlatch_alone lp ln clk en lcmpp lcmpn vdd 0 latch
Xloadp_alone lcmpp lcmpp_b vdd 0 ctrl_receiver
Xloadn_alone lcmpn lcmpn_b vdd 0 ctrl_receiver

.control
* PREAMPLIFIER ALONE
* points at -2, 0 and +2 mV
save v(outp) v(outn)
dc vshift -0.002 0.002 0.002
let vod = v(outp) - v(outn)
let gain = (vod[2] - vod[0]) / 0.004
let vos_pre_mv = -1000 * vod[1] / gain
let output_cm = (v(outp)[1] + v(outn)[1]) / 2
set output_cm_text = "$&output_cm"
set vos_pre_text = "$&vos_pre_mv"
set gain_text = "$&gain"
destroy all
delete all
alter vlatch_cm dc = $output_cm_text

* TRIP POINTS
* Three transients: a coarse rising ramp, a fine rising one from below the coarse trip, and a falling one
* from above it. A trip is the first edge whose decision differs from the ramp's start, and lies between
* that edge's input and the one before it. The ramps are read at their sources, because the latch's
* kickback moves its input nodes while it decides. Values pass between transients as variables, since
* each transient starts a plot of its own.
set period = 62.5e-9
set first_edge = 50e-9
set ramp_start = 175e-9
set comparator_from = -20e-3
set comparator_step = 1e-3
set latch_from = -60e-3
set latch_step = 3e-3
set edges = 40
set direction = rise
foreach pass 1 2 3
  let comparator_to = $comparator_from + $edges * $comparator_step
  let latch_to = $latch_from + $edges * $latch_step
  let ramp_end = $ramp_start + $edges * $period
  let t_stop = ramp_end + 20e-9
  alter @vramp[pwl] = [ 0 $comparator_from $ramp_start $comparator_from $&ramp_end $&comparator_to ]
  alter @vlatch_ramp[pwl] = [ 0 $latch_from $ramp_start $latch_from $&ramp_end $&latch_to ]
  save v(ramp) v(cm) v(lramp) v(lcm) v(cmpp) v(lcmpp)
  tran 1n $&t_stop
  let half = supply / 2
  let vid = v(ramp) - v(cm)
  let lid = v(lramp) - v(lcm)
  meas tran trip when v(cmpp)=half $direction=1 from=60n
  meas tran latch_trip when v(lcmpp)=half $direction=1 from=60n
  let trip_edge = $first_edge + $period * floor((trip - $first_edge) / $period)
  let latch_trip_edge = $first_edge + $period * floor((latch_trip - $first_edge) / $period)
  meas tran vid_edge find vid at=$&trip_edge
  meas tran lid_edge find lid at=$&latch_trip_edge
  * half a step back, towards the ramp's start
  let comparator_trip = vid_edge - $comparator_step / 2
  let latch_trip_value = lid_edge - $latch_step / 2
  if $pass = 1
    * 16 edges of an eighth of the coarse step, from below the coarse trip's edge and the one before it
    let next_from = vid_edge - 1.25 * $comparator_step
    set comparator_from = "$&next_from"
    let next_from = lid_edge - 1.25 * $latch_step
    set latch_from = "$&next_from"
    set coarse_trip = "$&vid_edge"
    set coarse_latch_trip = "$&lid_edge"
    let next_step = $comparator_step / 8
    set comparator_step = "$&next_step"
    let next_step = $latch_step / 8
    set latch_step = "$&next_step"
    set edges = 16
  end
  if $pass = 2
    set vos_rise = "$&comparator_trip"
    set latch_rise = "$&latch_trip_value"
    * down from 1.5 coarse steps above the coarse trip at twice the fine step: a falling trip from
    * 1.5 coarse steps above the rising one to 2.5 below it is found
    let next_from = $coarse_trip + 1.5e-3
    set comparator_from = "$&next_from"
    let next_from = $coarse_latch_trip + 4.5e-3
    set latch_from = "$&next_from"
    let next_step = -2 * $comparator_step
    set comparator_step = "$&next_step"
    let next_step = -2 * $latch_step
    set latch_step = "$&next_step"
    set direction = fall
  end
  if $pass = 3
    set vos_fall = "$&comparator_trip"
    set latch_fall = "$&latch_trip_value"
  end
  destroy all
end

let vos_mv = 1000 * $vos_rise
let vos_latch_mv = 1000 * $latch_rise
let vos_pre_mv = $vos_pre_text
let gain = $gain_text
let output_cm = $output_cm_text
* rising trip less falling trip: positive when a decision favours the last one
let memory_mv = 1000 * ($vos_rise - $vos_fall)
let latch_memory_mv = 1000 * ($latch_rise - $latch_fall)
let latch_memory_input_mv = latch_memory_mv / gain
echo "gain = $&gain"
echo "output_cm = $&output_cm"
echo "vos_pre_mv = $&vos_pre_mv"
echo "vos_latch_mv = $&vos_latch_mv"
echo "memory_mv = $&memory_mv"
echo "latch_memory_mv = $&latch_memory_mv"
echo "latch_memory_input_mv = $&latch_memory_input_mv"
echo "vos_mv = $&vos_mv"
.endc
.end
