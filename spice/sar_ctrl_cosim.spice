.subckt sar_ctrl clk rst_n en cmp trk rst holdb aon pdrv8 pdrv7 pdrv6 pdrv5 pdrv4 pdrv3 pdrv2 pdrv1 pdrv0 ndrv8 ndrv7 ndrv6 ndrv5 ndrv4 ndrv3 ndrv2 ndrv1 ndrv0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done busy vdd vss
* The receivers and buffers are in ctrl_io.spice, which the including deck also includes.

* INPUT RECEIVERS
Xreceive_clk clk clk_bar vdd vss ctrl_receiver
Xreceive_rst_n rst_n rst_n_bar vdd vss ctrl_receiver
Xreceive_en en en_bar vdd vss ctrl_receiver
Xreceive_cmp cmp cmp_bar vdd vss ctrl_receiver

* BRIDGES AND CONTROLLER
* The receivers invert, so the controller takes each input bit inverted back.
Areceive [clk_bar rst_n_bar en_bar cmp_bar] [clk_bar_bit rst_n_bar_bit en_bar_bit cmp_bar_bit] sar_ctrl_input
.model sar_ctrl_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Acontroller [~clk_bar_bit ~rst_n_bar_bit ~en_bar_bit ~cmp_bar_bit]
+ [trk_bit rst_bit holdb_bit aon_bit pdrv8_bit pdrv7_bit pdrv6_bit pdrv5_bit pdrv4_bit pdrv3_bit pdrv2_bit pdrv1_bit pdrv0_bit ndrv8_bit ndrv7_bit ndrv6_bit ndrv5_bit ndrv4_bit ndrv3_bit ndrv2_bit ndrv1_bit ndrv0_bit
+ code9_bit code8_bit code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit done_bit busy_bit] sar_ctrl_vvp
Adrive [trk_bit rst_bit holdb_bit aon_bit pdrv8_bit pdrv7_bit pdrv6_bit pdrv5_bit pdrv4_bit pdrv3_bit pdrv2_bit pdrv1_bit pdrv0_bit ndrv8_bit ndrv7_bit ndrv6_bit ndrv5_bit ndrv4_bit ndrv3_bit ndrv2_bit ndrv1_bit ndrv0_bit]
+ [trk_level rst_level holdb_level aon_level pdrv8_level pdrv7_level pdrv6_level pdrv5_level pdrv4_level pdrv3_level pdrv2_level pdrv1_level pdrv0_level ndrv8_level ndrv7_level ndrv6_level ndrv5_level ndrv4_level ndrv3_level ndrv2_level ndrv1_level ndrv0_level] sar_ctrl_output
Astatus [code9_bit code8_bit code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit done_bit busy_bit]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done busy] sar_ctrl_output
.model sar_ctrl_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n)

* OUTPUT BUFFERS
Xbuffer_trk trk_level trk vdd vss ctrl_buffer
Xbuffer_rst rst_level rst vdd vss ctrl_buffer
Xbuffer_holdb holdb_level holdb vdd vss ctrl_buffer
Xbuffer_aon aon_level aon vdd vss ctrl_buffer
Xbuffer_pdrv8 pdrv8_level pdrv8 vdd vss ctrl_buffer
Xbuffer_pdrv7 pdrv7_level pdrv7 vdd vss ctrl_buffer
Xbuffer_pdrv6 pdrv6_level pdrv6 vdd vss ctrl_buffer
Xbuffer_pdrv5 pdrv5_level pdrv5 vdd vss ctrl_buffer
Xbuffer_pdrv4 pdrv4_level pdrv4 vdd vss ctrl_buffer
Xbuffer_pdrv3 pdrv3_level pdrv3 vdd vss ctrl_buffer
Xbuffer_pdrv2 pdrv2_level pdrv2 vdd vss ctrl_buffer
Xbuffer_pdrv1 pdrv1_level pdrv1 vdd vss ctrl_buffer
Xbuffer_pdrv0 pdrv0_level pdrv0 vdd vss ctrl_buffer
Xbuffer_ndrv8 ndrv8_level ndrv8 vdd vss ctrl_buffer
Xbuffer_ndrv7 ndrv7_level ndrv7 vdd vss ctrl_buffer
Xbuffer_ndrv6 ndrv6_level ndrv6 vdd vss ctrl_buffer
Xbuffer_ndrv5 ndrv5_level ndrv5 vdd vss ctrl_buffer
Xbuffer_ndrv4 ndrv4_level ndrv4 vdd vss ctrl_buffer
Xbuffer_ndrv3 ndrv3_level ndrv3 vdd vss ctrl_buffer
Xbuffer_ndrv2 ndrv2_level ndrv2 vdd vss ctrl_buffer
Xbuffer_ndrv1 ndrv1_level ndrv1 vdd vss ctrl_buffer
Xbuffer_ndrv0 ndrv0_level ndrv0 vdd vss ctrl_buffer
.ends sar_ctrl
