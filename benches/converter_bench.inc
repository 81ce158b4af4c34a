* Bench around sar_adc shared by the converter decks
* The deck sets vd, rref, t_en (en rises) and t_cut, t_back, t_last (en falls, rises, falls; later than the run when unused).

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref_source 0 {vrefp}
Rref vref_source vrefp {rref}

* INPUT: 0.6 V common mode, each side through 50 ohm
Vinp vinp_source 0 {0.6 + vd/2}
Vinn vinn_source 0 {0.6 - vd/2}
Rinp vinp_source vinp 50
Rinn vinn_source vinn 50

* CLOCK, RESET, ENABLE
* each through 50 ohm with 1 ns edges, as the comparator benches drive their clock
* clk falls, and the controller samples en, at 41.75 ns + k 62.5 ns
Vclk clk_source 0 PULSE(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Rclk clk_source clk 50
Vrstn rst_n_source 0 PWL(0 0 40n 0 41n {vdd})
Rrstn rst_n_source rst_n 50
Ven en_source 0 PWL(0 0 {t_en} 0 {t_en + 1n} {vdd} {t_cut} {vdd} {t_cut + 1n} 0 {t_back} 0 {t_back + 1n} {vdd} {t_last} {vdd} {t_last + 1n} 0)
Ren en_source en 50

* BIAS
* The host keeps its bias on while en or busy is high, and off otherwise. It gives ibias_scale times 10 uA,
* which arrives t_bias after en's rise: as a step where bias_step is 1, else as a ramp from zero at en's rise.
.param ibias_scale=1 t_bias=1n bias_step=0
Bbias vdd ibias I=ibias_scale*10u*min(1, max(0, (max(v(en), v(busy)) - 0.3*vdd)/(0.4*vdd)))
+ * (bias_step > 0.5 ? (time >= t_en + t_bias ? 1 : 0) : min(1, max(0, (time - t_en)/t_bias)))

Xadc vinp vinn vrefp ibias clk rst_n en code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done busy vdd vss sar_adc

* CODE AS A VOLTAGE, for measurements only
Bcode code 0 V=512*(v(code9)>0.5*vdd) + 256*(v(code8)>0.5*vdd) + 128*(v(code7)>0.5*vdd) + 64*(v(code6)>0.5*vdd)
+ + 32*(v(code5)>0.5*vdd) + 16*(v(code4)>0.5*vdd) + 8*(v(code3)>0.5*vdd) + 4*(v(code2)>0.5*vdd)
+ + 2*(v(code1)>0.5*vdd) + (v(code0)>0.5*vdd)
