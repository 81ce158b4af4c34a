.subckt sar_adc vinp vinn vrefp ibias clk rst_n en code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done busy vdd vss

* SAMPLING
Xboot_p vinp sp trk vdd vss bootstrap
Xboot_n vinn sn trk vdd vss bootstrap
Xhold sp sn holdb vrefp hold_sw
Xreset xp xn rst vss top_reset

* ARRAY
Xarray xp xn sp sn p8 p7 p6 p5 p4 p3 p2 p1 p0 n8 n7 n6 n5 n4 n3 n2 n1 n0 vss cdac

* BOTTOM-PLATE DRIVERS
Xdrv_p8 pdrv8 p8 vrefp vss driver weight=256
Xdrv_p7 pdrv7 p7 vrefp vss driver weight=128
Xdrv_p6 pdrv6 p6 vrefp vss driver weight=64
Xdrv_p5 pdrv5 p5 vrefp vss driver weight=32
Xdrv_p4 pdrv4 p4 vrefp vss driver weight=16
Xdrv_p3 pdrv3 p3 vrefp vss driver weight=8
Xdrv_p2 pdrv2 p2 vrefp vss driver weight=4
Xdrv_p1 pdrv1 p1 vrefp vss driver weight=2
Xdrv_p0 pdrv0 p0 vrefp vss driver weight=1
Xdrv_n8 ndrv8 n8 vrefp vss driver weight=256
Xdrv_n7 ndrv7 n7 vrefp vss driver weight=128
Xdrv_n6 ndrv6 n6 vrefp vss driver weight=64
Xdrv_n5 ndrv5 n5 vrefp vss driver weight=32
Xdrv_n4 ndrv4 n4 vrefp vss driver weight=16
Xdrv_n3 ndrv3 n3 vrefp vss driver weight=8
Xdrv_n2 ndrv2 n2 vrefp vss driver weight=4
Xdrv_n1 ndrv1 n1 vrefp vss driver weight=2
Xdrv_n0 ndrv0 n0 vrefp vss driver weight=1

* COMPARATOR
Xpre xp xn pre_p pre_n ibias aon vdd vss preamp
Xlatch pre_p pre_n clk aon cmp cmpb vdd vss latch
* cmpb has no other load, so it gets the controller's receiver, as cmp does
Xload_cmpb cmpb cmpb_load vdd vss ctrl_receiver

* CONTROLLER
Xctrl clk rst_n en cmp trk rst holdb aon pdrv8 pdrv7 pdrv6 pdrv5 pdrv4 pdrv3 pdrv2 pdrv1 pdrv0 ndrv8 ndrv7 ndrv6 ndrv5 ndrv4 ndrv3 ndrv2 ndrv1 ndrv0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done busy vdd vss sar_ctrl
.ends sar_adc
