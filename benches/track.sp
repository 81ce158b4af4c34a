tracking bench: full-scale step, residual at the sampling instant at x

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref_source 0 {vrefp}
Rref vref_source vrefp 10

* PHASE BUFFERS
* Phases and bit controls pass through the controller's own output buffer.
.include $ROOT/spice/ctrl_io.spice

* FRONT END
* Phases and bit controls arrive as 0/vdd levels and pass through their own buffers.
* The bits below the MSB each have a buffer too; p7 and n7 can move, the rest stay low.
.subckt front_end inp_source inn_source on_source rst_source holdb_source p8_source n8_source p7_source n7_source vdd vrefp xp xn sp sn
Rinp inp_source inp 50
Rinn inn_source inn 50
Xbuffer_on on_source on vdd 0 ctrl_buffer
Xbuffer_rst rst_source rst vdd 0 ctrl_buffer
Xbuffer_holdb holdb_source holdb vdd 0 ctrl_buffer
Xbp inp sp on vdd 0 bootstrap
Xbn inn sn on vdd 0 bootstrap
Xreset xp xn rst vrefp 0 top_reset
Xhold sp sn holdb vrefp 0 hold_sw
Xarray xp xn sp sn p8 p7 p6 p5 p4 p3 p2 p1 p0 n8 n7 n6 n5 n4 n3 n2 n1 n0 0 cdac
* the preamplifier on x, biased and enabled as during a conversion
Ibias vdd ibias 10u
Xpre xp xn pre_p pre_n ibias vdd vdd 0 preamp
Xlatch pre_p pre_n 0 vdd ibias cmpp cmpn vdd 0 latch
* estimated routes as in the converter: x 40 um, sp and sn 50 um, phases 100 to 200 um, at 0.15 fF/um
Cwire_xp xp 0 6f
Cwire_xn xn 0 6f
Cwire_sp sp 0 7.5f
Cwire_sn sn 0 7.5f
Cwire_on on 0 30f
Cwire_rst rst 0 15f
Cwire_holdb holdb 0 22.5f
Xbuffer_p8 p8_source p8_in vdd 0 ctrl_buffer
Xbuffer_p7 p7_source p7_in vdd 0 ctrl_buffer
Xbuffer_p6 vdd p6_in vdd 0 ctrl_buffer
Xbuffer_p5 vdd p5_in vdd 0 ctrl_buffer
Xbuffer_p4 vdd p4_in vdd 0 ctrl_buffer
Xbuffer_p3 vdd p3_in vdd 0 ctrl_buffer
Xbuffer_p2 vdd p2_in vdd 0 ctrl_buffer
Xbuffer_p1 vdd p1_in vdd 0 ctrl_buffer
Xbuffer_p0 vdd p0_in vdd 0 ctrl_buffer
Xbuffer_n8 n8_source n8_in vdd 0 ctrl_buffer
Xbuffer_n7 n7_source n7_in vdd 0 ctrl_buffer
Xbuffer_n6 vdd n6_in vdd 0 ctrl_buffer
Xbuffer_n5 vdd n5_in vdd 0 ctrl_buffer
Xbuffer_n4 vdd n4_in vdd 0 ctrl_buffer
Xbuffer_n3 vdd n3_in vdd 0 ctrl_buffer
Xbuffer_n2 vdd n2_in vdd 0 ctrl_buffer
Xbuffer_n1 vdd n1_in vdd 0 ctrl_buffer
Xbuffer_n0 vdd n0_in vdd 0 ctrl_buffer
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
.ends front_end

* FRAME TIMING
* Falling clock edges every 62.5 ns; edge 15 of the first frame at 20 ns, of the second at 1020 ns.
* First frame: edge 0 at 82.5 ns, 2 at 207.5, 3 at 270, 4 at 332.5, 5 at 395, 6 at 457.5.
* Second frame: edge 0 at 1082.5 ns, 2 at 1207.5 (sampling instant), 3 at 1270, 4 at 1332.5, 5 at 1395.
.param vstep=1.1

* INPUT
* The first frame samples -vstep; the input steps to +vstep 2.5 ns before the second frame's edge 0.
Vinp inp_source 0 pwl(0 {0.6-vstep/2} 1079n {0.6-vstep/2} 1080n {0.6+vstep/2})
Vinn inn_source 0 pwl(0 {0.6+vstep/2} 1079n {0.6+vstep/2} 1080n {0.6-vstep/2})
Vinp_settled inp_settled 0 {0.6+vstep/2}
Vinn_settled inn_settled 0 {0.6-vstep/2}

* PHASES
Von on_source 0 pwl(0 0 82.5n 0 83.5n {vdd} 270n {vdd} 271n 0 1082.5n 0 1083.5n {vdd} 1270n {vdd} 1271n 0)
Vrst rst_source 0 pwl(0 {vdd} 207.5n {vdd} 208.5n 0 1020n 0 1021n {vdd} 1207.5n {vdd} 1208.5n 0)
Vholdb holdb_source 0 pwl(0 0 20n 0 21n {vdd} 332.5n {vdd} 333.5n 0 1020n 0 1021n {vdd} 1332.5n {vdd} 1333.5n 0)
* MSB bottoms start at vrefp; the first frame drops p8 at edge 5 and raises n7 at edge 6, and edge 15 restores them.
Vp8 p8_source 0 pwl(0 0 395n 0 396n {vdd} 1020n {vdd} 1021n 0)
Vn7 n7_source 0 pwl(0 {vdd} 457.5n {vdd} 458.5n 0 1020n 0 1021n {vdd})
Vstatic_high static_high 0 {vdd}
Vstatic_low static_low 0 0

* REFERENCE PHASES
* The reference copy tracks the settled input from the first frame's edge 0 to the second frame's edge 3, about 1.2 us.
Von_reference on_reference 0 pwl(0 0 82.5n 0 83.5n {vdd} 1270n {vdd} 1271n 0)
Vrst_reference rst_reference 0 pwl(0 {vdd} 1207.5n {vdd} 1208.5n 0)
Vholdb_reference holdb_reference 0 pwl(0 0 20n 0 21n {vdd} 1332.5n {vdd} 1333.5n 0)

Xmain inp_source inn_source on_source rst_source holdb_source p8_source static_low static_high n7_source vdd vrefp xp xn sp sn front_end
Xreference inp_settled inn_settled on_reference rst_reference holdb_reference static_low static_low static_high static_high vdd vrefp xp_reference xn_reference sp_reference sn_reference front_end

* KLU and a 2 ns maximum step: both residuals as with 0.1 ns steps within 1e-4 LSB (design notes, Benches)
.option reltol=1e-4 klu
.control
save v(xp) v(xn) v(xp_reference) v(xn_reference) v(sp) v(sn) v(vrefp) v(inp_settled) v(inn_settled)
tran 0.1n 1390n 0 2n
let xd = v(xp) - v(xn)
let xd_ref = v(xp_reference) - v(xn_reference)
let vd_settled = v(inp_settled) - v(inn_settled)

* Both copies hold their samples after edge 4; compare them just before edge 5.
meas tran xd_main find xd at=1390n
meas tran xd_reference find xd_ref at=1390n
meas tran xd_sample find xd at=1207.5n
meas tran xd_sample_reference find xd_ref at=1207.5n
meas tran vrefp_held find v(vrefp) at=1390n
meas tran vd_input find vd_settled at=1390n
let cs_over_ct = abs(xd_reference/vd_input)
let lsb_mv = cs_over_ct*vrefp_held/496*1e3
let residual_lsb = abs(xd_main - xd_reference)*1e3/lsb_mv
let residual_sample_lsb = abs(xd_sample - xd_sample_reference)*1e3/lsb_mv
echo "cs_over_ct = $&cs_over_ct"
echo "lsb_mv = $&lsb_mv"
echo "residual_sample_lsb = $&residual_sample_lsb"
echo "residual_lsb = $&residual_lsb"
.endc
.end
