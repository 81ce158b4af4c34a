comparator input noise: preamplifier .noise plus the latch's noise over the preamplifier gain

* ngspice has no periodic noise analysis and its devices are silent in a transient, so this is
* an estimate from .noise and hand formulas. The preamplifier is continuous-time: its output noise
* over 1 Hz to 100 GHz, divided by its DC gain, is its input noise. The latch's terms are referred
* to its input, each printed by name:
* - input pair and tail: .noise at the bias they have while the pair integrates (tail on, drains
*   near vss) up to 1/(2 t_int), t_int being the integration phase, from the tail's turn-on to the
*   largest difference of the integrating nodes before the decide nodes leave vss; after it the
*   cross-coupled PMOS conduct and the pair's drains run up towards its tail
* - reset kT/C of the integrating nodes: sqrt(2kT/C_int) over the integration gain A_int, that
*   largest difference over the latch's input
* - cross-coupled pairs and the decide nodes' reset, a hand estimate: each of the four devices
*   integrates 2 gamma kT/C_dec onto its node in the regeneration's first C_dec/gm, on top of the
*   reset's kT/C_dec, so (2 + 8 gamma) kT/C_dec differential with gamma = 1, over A_int, since the
*   cross-coupled PMOS see the integrating nodes' difference between their sources
* C_int and C_dec come from an AC current into the nodes of the timing latch, held in reset at the
* operating point; t_int and A_int from its second decision with the preamplifier in front.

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
Xlatch outp outn 0 en ibias cmpp cmpn vdd 0 latch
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
Xlatch_timing toutp toutn clk en ibias_timing tcmpp tcmpn vdd 0 latch
Xloadp_timing tcmpp tcmpp_b vdd 0 ctrl_receiver
Xloadn_timing tcmpn tcmpn_b vdd 0 ctrl_receiver

* NODE CAPACITANCE PROBES
* zero in the transient; in AC they drive one integrating and one decide node of the timing latch
Iprobe_integrate 0 xlatch_timing.integrate_r dc 0 ac 0
Iprobe_decide 0 xlatch_timing.decide_r dc 0 ac 0

* LATCH INPUT PAIR
* input pair and tail as sized in the latch cell; the drains sit near vss through noiseless
* probes, as while the pair integrates
* BEGIN LATCH SIZES
* copied by make size from the latch cell; do not edit here
.param latch_input_w=4
.param latch_input_l=1
.param latch_tail_w=0.84
.param latch_tail_l=1
* END LATCH SIZES
* set to the preamplifier's output common mode before the analyses
Vlatch_cm lcm 0 0.4
Vlatch_in lin lcm 0 ac 1
XMltail ltail 0 vdd vdd sky130_fd_pr__pfet_01v8 w={latch_tail_w} l={latch_tail_l} nf=1 ad={latch_tail_w*0.29} as={latch_tail_w*0.29} pd={2*(latch_tail_w+0.29)} ps={2*(latch_tail_w+0.29)}
XMlinp ldr lin ltail vdd sky130_fd_pr__pfet_01v8_lvt w={latch_input_w} l={latch_input_l} nf=1 ad={latch_input_w*0.29} as={latch_input_w*0.29} pd={2*(latch_input_w+0.29)} ps={2*(latch_input_w+0.29)}
XMlinn lds lcm ltail vdd sky130_fd_pr__pfet_01v8_lvt w={latch_input_w} l={latch_input_l} nf=1 ad={latch_input_w*0.29} as={latch_input_w*0.29} pd={2*(latch_input_w+0.29)} ps={2*(latch_input_w+0.29)}
Rldr ldr 0 1k noisy=0
Rlds lds 0 1k noisy=0

.control
* LATCH INPUT LEVEL
* the input pair's gates at the preamplifier's output common mode
op
let latch_level = (v(outp) + v(outn)) / 2
set latch_level_text = "$&latch_level"
destroy all
alter vlatch_cm dc = $latch_level_text

* INTEGRATION PHASE
* second edge (inp > inn): the tail's turn-on, the integrating nodes' largest difference before the
* decide nodes' mean reaches 0.1 V, and outp at half supply
save v(clk) v(tcmpp) v(toutp) v(toutn) v(xlatch_timing.resetb) v(xlatch_timing.integrate_r) v(xlatch_timing.integrate_s) v(xlatch_timing.decide_r) v(xlatch_timing.decide_s)
tran 0.01n 143n 0 0.01n
let half = supply / 2
let decide_mean = (v(xlatch_timing.decide_r) + v(xlatch_timing.decide_s)) / 2
let integrated = abs(v(xlatch_timing.integrate_r) - v(xlatch_timing.integrate_s))
let latch_input = abs(v(toutn) - v(toutp))
meas tran clock_rise when v(clk)=half rise=2
meas tran tail_on when v(xlatch_timing.resetb)=half fall=2
meas tran decision when v(tcmpp)=half rise=1 from=100n
meas tran integrated_end when decide_mean=0.1 rise=1 from=100n
meas tran input_held find latch_input at=clock_rise
meas tran integrated_peak max integrated from=tail_on to=integrated_end
let t_eval = decision - clock_rise
if t_eval lt 1e-11 or t_eval gt 31e-9
  echo "error: no decision in the high half"
end
* first time in the window at the largest difference
let outside = (time lt tail_on) + (time gt integrated_end) + (integrated lt 0.999 * integrated_peak)
let peak_time = vecmin(time + outside)
let t_int = peak_time - tail_on
if t_int lt 1e-12 or t_int gt t_eval
  echo "error: no integration phase between the tail's turn-on and the decision"
end
let a_int = integrated_peak / input_held
let f_band = 1 / (2 * t_int)
set f_band_text = "$&f_band"
let f_band_mhz = 1e-6 * f_band
let t_eval_ns = 1e9 * t_eval
let t_int_ns = 1e9 * t_int
set a_int_text = "$&a_int"
echo "t_eval_ns = $&t_eval_ns"
echo "t_int_ns = $&t_int_ns"
echo "a_int = $&a_int"
echo "f_band_mhz = $&f_band_mhz"
destroy all
* .noise saves nothing under a save list
delete all

* NODE CAPACITANCES
* the imaginary part of the admittance seen by each probe, the latch held in reset
alter iprobe_integrate acmag = 1
ac lin 1 10meg 10meg
let c_int_value = imag(1 / v(xlatch_timing.integrate_r)) / (2 * pi * 10e6)
set c_int_text = "$&c_int_value"
destroy all
alter iprobe_integrate acmag = 0
alter iprobe_decide acmag = 1
ac lin 1 10meg 10meg
let c_dec_value = imag(1 / v(xlatch_timing.decide_r)) / (2 * pi * 10e6)
set c_dec_text = "$&c_dec_value"
let kelvin = @rldr[temp] + 273.15
set kelvin_text = "$&kelvin"
destroy all
alter iprobe_decide acmag = 0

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

* LATCH INPUT PAIR AND TAIL
* over 1 Hz .. 1/(2 t_int), with each device's share
noise v(ldr,lds) vlatch_in dec 10 1 $f_band_text 1
let vn_latch_pair_mv = 1000 * inoise_total
* the tail's share is common mode at balance, so only the pair's mismatch passes a part of it
let vn_latch_tail_mv = 1000 * inoise_total.m.xmltail.msky130_fd_pr__pfet_01v8

* LATCH RESET AND REGENERATION
let boltzmann = 1.380649e-23
let kt = boltzmann * $kelvin_text
let gamma = 1
let c_int = $c_int_text
let c_dec = $c_dec_text
let a_int = $a_int_text
let vn_latch_reset_mv = 1000 * sqrt(2 * kt / c_int) / a_int
let vn_latch_cross_mv = 1000 * sqrt((2 + 8 * gamma) * kt / c_dec) / a_int
let vn_latch_mv = sqrt(vn_latch_pair_mv^2 + vn_latch_reset_mv^2 + vn_latch_cross_mv^2)

* SUMMARY
let vn_pre_mv = $worst_pre
let gain = $gain_min
let vn_mv = sqrt(vn_pre_mv^2 + (vn_latch_mv / gain)^2)
let c_int_ff = 1e15 * c_int
let c_dec_ff = 1e15 * c_dec
let latch_level = $latch_level_text
echo "latch_level = $&latch_level"
echo "c_int_ff = $&c_int_ff"
echo "c_dec_ff = $&c_dec_ff"
echo "gain = $&gain"
echo "vn_pre_mv = $&vn_pre_mv"
echo "vn_latch_pair_mv = $&vn_latch_pair_mv"
echo "vn_latch_tail_mv = $&vn_latch_tail_mv"
echo "vn_latch_reset_mv = $&vn_latch_reset_mv"
echo "vn_latch_cross_mv = $&vn_latch_cross_mv"
echo "vn_latch_mv = $&vn_latch_mv"
echo "vn_mv = $&vn_mv"
.endc
.end
