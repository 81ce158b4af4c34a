model block run: each bit's driver into its extracted load, and the reference's drop, in the switchback order

.param rref=10

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vrefp}
Rref vref_source vrefp {rref}

* PHASES AND BIT CONTROLS
* through the controller's own output buffer, at the controller's 0.2 ns edges
.include $ROOT/spice/ctrl_io.spice
Vrst rst_source 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
Xbuffer_rst rst_source rst vdd 0 ctrl_buffer
Xbuffer_hold 0 holdb vdd 0 ctrl_buffer

* the tracking pattern (MSB bottoms at vrefp, the rest at vss), then one step a cycle:
* the p-side MSB falls, then bits 7 to 0 rise on alternate sides
Vp8 p8_source 0 pwl(0 0 100n 0 100.2n {vdd})
Vn7 n7_source 0 pwl(0 {vdd} 162.5n {vdd} 162.7n 0)
Vp6 p6_source 0 pwl(0 {vdd} 225n {vdd} 225.2n 0)
Vn5 n5_source 0 pwl(0 {vdd} 287.5n {vdd} 287.7n 0)
Vp4 p4_source 0 pwl(0 {vdd} 350n {vdd} 350.2n 0)
Vn3 n3_source 0 pwl(0 {vdd} 412.5n {vdd} 412.7n 0)
Vp2 p2_source 0 pwl(0 {vdd} 475n {vdd} 475.2n 0)
Vn1 n1_source 0 pwl(0 {vdd} 537.5n {vdd} 537.7n 0)
Vp0 p0_source 0 pwl(0 {vdd} 600n {vdd} 600.2n 0)
Xbuffer_p8 p8_source p8_in vdd 0 ctrl_buffer
Xbuffer_p7 vdd p7_in vdd 0 ctrl_buffer
Xbuffer_p6 p6_source p6_in vdd 0 ctrl_buffer
Xbuffer_p5 vdd p5_in vdd 0 ctrl_buffer
Xbuffer_p4 p4_source p4_in vdd 0 ctrl_buffer
Xbuffer_p3 vdd p3_in vdd 0 ctrl_buffer
Xbuffer_p2 p2_source p2_in vdd 0 ctrl_buffer
Xbuffer_p1 vdd p1_in vdd 0 ctrl_buffer
Xbuffer_p0 p0_source p0_in vdd 0 ctrl_buffer
Xbuffer_n8 0 n8_in vdd 0 ctrl_buffer
Xbuffer_n7 n7_source n7_in vdd 0 ctrl_buffer
Xbuffer_n6 vdd n6_in vdd 0 ctrl_buffer
Xbuffer_n5 n5_source n5_in vdd 0 ctrl_buffer
Xbuffer_n4 vdd n4_in vdd 0 ctrl_buffer
Xbuffer_n3 n3_source n3_in vdd 0 ctrl_buffer
Xbuffer_n2 vdd n2_in vdd 0 ctrl_buffer
Xbuffer_n1 n1_source n1_in vdd 0 ctrl_buffer
Xbuffer_n0 vdd n0_in vdd 0 ctrl_buffer

* FRONT END
* x is reset until 40 ns and then floats, as after the sampling edge; sp and sn are held at vrefp
Xreset xp xn rst vrefp 0 top_reset
Xhold sp sn holdb vrefp 0 hold_sw
Xarray xp xn sp sn p8 p7 p6 p5 p4 p3 p2 p1 p0 n8 n7 n6 n5 n4 n3 n2 n1 n0 0 cdac
Xdp8 p8_in p8 vrefp 0 driver weight=256
Xdp7 p7_in p7 vrefp 0 driver weight=128
Xdp6 p6_in p6 vrefp 0 driver weight=64
Xdp5 p5_in p5 vrefp 0 driver weight=32
Xdp4 p4_in p4 vrefp 0 driver weight=16
Xdp3 p3_in p3 vrefp 0 driver weight=8
Xdp2 p2_in p2 vrefp 0 driver weight=4
Xdp1 p1_in p1 vrefp 0 driver weight=2
Xdp0 p0_in p0 vrefp 0 driver weight=1
Xdn8 n8_in n8 vrefp 0 driver weight=256
Xdn7 n7_in n7 vrefp 0 driver weight=128
Xdn6 n6_in n6 vrefp 0 driver weight=64
Xdn5 n5_in n5 vrefp 0 driver weight=32
Xdn4 n4_in n4 vrefp 0 driver weight=16
Xdn3 n3_in n3 vrefp 0 driver weight=8
Xdn2 n2_in n2 vrefp 0 driver weight=4
Xdn1 n1_in n1 vrefp 0 driver weight=2
Xdn0 n0_in n0 vrefp 0 driver weight=1
* the preamplifier on x, biased and enabled, its latch in reset
Ibias vdd ibias 10u
Xpre xp xn pre_p pre_n ibias vdd vdd 0 preamp
Xlatch pre_p pre_n 0 vdd ibias cmpp cmpn vdd 0 latch
Xloadp cmpp cmpp_b vdd 0 ctrl_receiver
Xloadn cmpn cmpn_b vdd 0 ctrl_receiver

* ESTIMATED ROUTES
* as in the converter's top level, 0.15 fF/um of minimum-width metal1 or metal2
* x to the preamplifier's gates, 40 um
Cwire_xp xp 0 6f
Cwire_xn xn 0 6f
* sp, sn from the switches to the array, 50 um
Cwire_sp sp 0 7.5f
Cwire_sn sn 0 7.5f
* bottom plates from each driver to its array port, 50 um
Cwire_p8 p8 0 7.5f
Cwire_p7 p7 0 7.5f
Cwire_p6 p6 0 7.5f
Cwire_p5 p5 0 7.5f
Cwire_p4 p4 0 7.5f
Cwire_p3 p3 0 7.5f
Cwire_p2 p2 0 7.5f
Cwire_p1 p1 0 7.5f
Cwire_p0 p0 0 7.5f
Cwire_n8 n8 0 7.5f
Cwire_n7 n7 0 7.5f
Cwire_n6 n6 0 7.5f
Cwire_n5 n5 0 7.5f
Cwire_n4 n4 0 7.5f
Cwire_n3 n3 0 7.5f
Cwire_n2 n2 0 7.5f
Cwire_n1 n1 0 7.5f
Cwire_n0 n0 0 7.5f
* controller to each driver along the column, 120 um on average
Cwire_p8_in p8_in 0 18f
Cwire_p6_in p6_in 0 18f
Cwire_p4_in p4_in 0 18f
Cwire_p2_in p2_in 0 18f
Cwire_p0_in p0_in 0 18f
Cwire_n7_in n7_in 0 18f
Cwire_n5_in n5_in 0 18f
Cwire_n3_in n3_in 0 18f
Cwire_n1_in n1_in 0 18f

* KLU solver: less CPU with the extracted array, same waveforms
.option klu

.control
save v(xp) v(xn) v(vrefp) v(p8) v(n7) v(p6) v(n5) v(p4) v(n3) v(p2) v(n1) v(p0)
tran 0.25n 662n
linearize
wrdata drivers.txt v(p8) v(n7) v(p6) v(n5) v(p4) v(n3) v(p2) v(n1) v(p0) v(xp) v(xn) v(vrefp)
.endc
.end
