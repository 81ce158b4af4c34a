comparator offset: trip point of preamplifier and latch for one mismatch sample

.param common=0.3
.csparam supply={vdd}
* The default trtol of 7 lets the 1 ns step run over the latch's decision, which takes about 0.3 ns at
* ff_hot: a lone latch's trip then moved with its last decision by up to 110 mV. With these options a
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

* TRIP POINTS
* Two rising ramps: a coarse one of 12 edges of 4 mV, then 26 edges of 0.25 mV from 1.5 coarse steps
* below the coarse trip's edge, as the coarse ramp moves while the latch's delay runs. A trip is the first edge that decides 1, and lies between the input where the
* latch evaluated at that edge and the one before it. The ramp is read at its source. Values pass
* between transients as variables, since each transient starts a plot of its own. The latch's memory is
* measured by the latch bench.
set period = 62.5e-9
set first_edge = 50e-9
set ramp_start = 175e-9
set comparator_from = -24e-3
set comparator_step = 4e-3
set edges = 12
foreach pass 1 2
  let comparator_to = $comparator_from + $edges * $comparator_step
  let ramp_end = $ramp_start + $edges * $period
  let t_stop = ramp_end + 20e-9
  alter @vramp[pwl] = [ 0 $comparator_from $ramp_start $comparator_from $&ramp_end $&comparator_to ]
  save v(ramp) v(cm) v(cmpp) v(xlatch.resetb)
  tran 1n $&t_stop
  let half = supply / 2
  let vid = v(ramp) - v(cm)
  meas tran trip when v(cmpp)=half rise=1 from=60n
  let trip_edge = $first_edge + $period * floor((trip - $first_edge) / $period)
  * read where the latch evaluated, which its clock delay puts up to 15 ns after the edge
  meas tran trip_evaluation when v(xlatch.resetb)=half fall=1 from=$&trip_edge
  meas tran vid_edge find vid at=$&trip_evaluation
  * half a step back, towards the ramp's start
  let comparator_trip = vid_edge - $comparator_step / 2
  if $pass = 1
    * 26 edges of a sixteenth of the coarse step, from 1.5 coarse steps below the coarse trip's edge
    let next_from = vid_edge - 1.5 * $comparator_step
    set comparator_from = "$&next_from"
    let next_step = $comparator_step / 16
    set comparator_step = "$&next_step"
    set edges = 26
  end
  if $pass = 2
    set vos_rise = "$&comparator_trip"
  end
  destroy all
end

let vos_mv = 1000 * $vos_rise
let vos_pre_mv = $vos_pre_text
let gain = $gain_text
let output_cm = $output_cm_text
echo "gain = $&gain"
echo "output_cm = $&output_cm"
echo "vos_pre_mv = $&vos_pre_mv"
echo "vos_mv = $&vos_mv"
.endc
.end
