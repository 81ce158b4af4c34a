comparator input noise: preamplifier .noise plus the latch's input pair over the preamplifier gain

* ngspice has no periodic noise analysis and its devices are silent in a transient, so this is
* an estimate from .noise. The preamplifier is continuous-time: its output noise over 1 Hz to
* 100 GHz, divided by its DC gain, is its input noise. The latch is estimated from its input
* pair at the bias it has while it integrates (tail on, drains near vss), integrated up to
* 1/(2 t_eval), where t_eval is the latch's decision time measured below with the preamplifier
* in front; the cross-coupled devices add little once the pair has integrated, and are left out.

.param common=0.3
.csparam supply={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ibias 10u
Ibias_timing vdd ibias_timing 10u

* COMPARATOR LOAD
* the controller's receiver, as on cmp in the converter
.include $ROOT/spice/ctrl_io.spice

* PREAMPLIFIER AT THE CONVERSION COMMON MODE
* source resistors are noiseless: x is a held capacitor node in the converter
Vcm cm 0 {common}
Vd sp cm 0 ac 1
Rp sp xp 300 noisy=0
Rn cm xn 300 noisy=0
Cp xp 0 9.5p
Cn xn 0 9.5p
Xpre xp xn outp outn ibias en vdd 0 preamp
* latch held in reset as the preamplifier's load
Xlatch outp outn 0 en cmpp cmpn vdd 0 latch
Xloadp cmpp cmpp_b vdd 0 ctrl_receiver
Xloadn cmpn cmpn_b vdd 0 ctrl_receiver

* DECISION TIME
* 1 mV at the preamplifier input, alternating sign, 16 MHz clock
Vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 30.25n 62.5n)
Rclock clock_source clk 50
Vtiming_p tp 0 PWL(0 {common-0.5m} 80n {common-0.5m} 81n {common+0.5m})
Vtiming_n tn 0 PWL(0 {common+0.5m} 80n {common+0.5m} 81n {common-0.5m})
Rtp tp txp 300
Rtn tn txn 300
Ctp txp 0 9.5p
Ctn txn 0 9.5p
Xpre_timing txp txn toutp toutn ibias_timing en vdd 0 preamp
Xlatch_timing toutp toutn clk en tcmpp tcmpn vdd 0 latch
Xloadp_timing tcmpp tcmpp_b vdd 0 ctrl_receiver
Xloadn_timing tcmpn tcmpn_b vdd 0 ctrl_receiver

* LATCH INPUT PAIR
* input pair and tail as sized in the latch cell; the drains sit near vss through noiseless
* probes, as at the start of evaluation
* BEGIN LATCH SIZES
* copied by make size from the latch cell; do not edit here
.param latch_input_w=4
.param latch_input_l=1
.param latch_tail_w=4.5
.param latch_tail_l=0.15
* END LATCH SIZES
Vlatch_cm lcm 0 0.6
Vlatch_in lin lcm 0 ac 1
XMltail ltail 0 vdd vdd sky130_fd_pr__pfet_01v8 w={latch_tail_w} l={latch_tail_l} nf=1 ad={latch_tail_w*0.29} as={latch_tail_w*0.29} pd={2*(latch_tail_w+0.29)} ps={2*(latch_tail_w+0.29)}
XMlinp ldr lin ltail vdd sky130_fd_pr__pfet_01v8_lvt w={latch_input_w} l={latch_input_l} nf=1 ad={latch_input_w*0.29} as={latch_input_w*0.29} pd={2*(latch_input_w+0.29)} ps={2*(latch_input_w+0.29)}
XMlinn lds lcm ltail vdd sky130_fd_pr__pfet_01v8_lvt w={latch_input_w} l={latch_input_l} nf=1 ad={latch_input_w*0.29} as={latch_input_w*0.29} pd={2*(latch_input_w+0.29)} ps={2*(latch_input_w+0.29)}
Rldr ldr 0 1k noisy=0
Rlds lds 0 1k noisy=0

.control
* decision time of the second edge (inp > inn), clock to outp at half supply
save v(clk) v(tcmpp)
tran 0.1n 130n
let half = supply / 2
meas tran clock_rise when v(clk)=half rise=2
meas tran decision when v(tcmpp)=half rise=1 from=100n
let t_eval = decision - clock_rise
if t_eval lt 1e-11 or t_eval gt 31e-9
  echo "error: no decision in the high half"
end
let f_band = 1 / (2 * t_eval)
set f_band_text = "$&f_band"
let f_band_mhz = 1e-6 * f_band
let t_eval_ns = 1e9 * t_eval
echo "t_eval_ns = $&t_eval_ns"
echo "f_band_mhz = $&f_band_mhz"
destroy all
* .noise saves nothing under a save list
delete all

* preamplifier at 0.3 V and 0.14 V
set worst_pre = 0
set gain_min = 1e9
foreach x 0.3 0.14
  alter vcm dc = $x
  ac lin 1 1k 1k
  let gain_value = abs(v(outp) - v(outn))
  set gain_text = "$&gain_value"
  noise v(outp,outn) vd dec 10 1 100g
  let vn_value = 1000 * onoise_total / $gain_text
  set vn_text = "$&vn_value"
  echo "at x = $x V: gain $gain_text, vn_pre_mv $vn_text"
  let worse = $vn_text gt $worst_pre
  if worse
    set worst_pre = $vn_text
  end
  let lower = $gain_text lt $gain_min
  if lower
    set gain_min = $gain_text
  end
  destroy all
end

* latch input pair over 1 Hz .. 1/(2 t_eval)
noise v(ldr,lds) vlatch_in dec 10 1 $f_band_text
let vn_latch_mv = 1000 * inoise_total
let vn_pre_mv = $worst_pre
let gain = $gain_min
let vn_mv = sqrt(vn_pre_mv^2 + (vn_latch_mv / gain)^2)
echo "gain = $&gain"
echo "vn_pre_mv = $&vn_pre_mv"
echo "vn_latch_mv = $&vn_latch_mv"
echo "vn_mv = $&vn_mv"
.endc
.end
