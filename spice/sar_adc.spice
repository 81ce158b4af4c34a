.subckt sar_adc vinp vinn vrefp ibias clk rst_n en code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done busy vdd vss

* SAMPLING
Xboot_p vinp sp trk vdd vss bootstrap
Xboot_n vinn sn trk vdd vss bootstrap
Xhold sp sn holdb vrefp vss hold_sw
Xreset xp xn rst vrefp vss top_reset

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
Xlatch pre_p pre_n clk aon ibias cmp cmpb vdd vss latch
* cmpb has no other load, so it gets the controller's receiver, as cmp does
Xload_cmpb cmpb cmpb_load vdd vss ctrl_receiver

* ESTIMATED ROUTES
* 0.15 fF/um for a minimum-width metal1 or metal2 route, from the floorplan: the array in the middle,
* switches at its sp/sn and x ports, the driver column along its bottom-plate side, the comparator
* above the x ports and the controller at the end of the driver column. Removed net by net once drawn.
* x to the preamplifier's gates, 40 um each side
Cwire_xp xp vss 6f
Cwire_xn xn vss 6f
* sp, sn from the switches to the array, 50 um
Cwire_sp sp vss 7.5f
Cwire_sn sn vss 7.5f
* bottom plates from each driver to its array port, 50 um
Cwire_p8 p8 vss 7.5f
Cwire_p7 p7 vss 7.5f
Cwire_p6 p6 vss 7.5f
Cwire_p5 p5 vss 7.5f
Cwire_p4 p4 vss 7.5f
Cwire_p3 p3 vss 7.5f
Cwire_p2 p2 vss 7.5f
Cwire_p1 p1 vss 7.5f
Cwire_p0 p0 vss 7.5f
Cwire_n8 n8 vss 7.5f
Cwire_n7 n7 vss 7.5f
Cwire_n6 n6 vss 7.5f
Cwire_n5 n5 vss 7.5f
Cwire_n4 n4 vss 7.5f
Cwire_n3 n3 vss 7.5f
Cwire_n2 n2 vss 7.5f
Cwire_n1 n1 vss 7.5f
Cwire_n0 n0 vss 7.5f
* controller to both bootstraps, one each side of the array, 200 um
Cwire_trk trk vss 30f
* controller to top_reset at the x ports, 100 um
Cwire_rst rst vss 15f
* controller to hold_sw at the sp/sn ports, 150 um
Cwire_holdb holdb vss 22.5f
* controller to the comparator's enables, 100 um
Cwire_aon aon vss 15f
* controller to each driver along the column, 120 um on average
Cwire_pdrv8 pdrv8 vss 18f
Cwire_pdrv7 pdrv7 vss 18f
Cwire_pdrv6 pdrv6 vss 18f
Cwire_pdrv5 pdrv5 vss 18f
Cwire_pdrv4 pdrv4 vss 18f
Cwire_pdrv3 pdrv3 vss 18f
Cwire_pdrv2 pdrv2 vss 18f
Cwire_pdrv1 pdrv1 vss 18f
Cwire_pdrv0 pdrv0 vss 18f
Cwire_ndrv8 ndrv8 vss 18f
Cwire_ndrv7 ndrv7 vss 18f
Cwire_ndrv6 ndrv6 vss 18f
Cwire_ndrv5 ndrv5 vss 18f
Cwire_ndrv4 ndrv4 vss 18f
Cwire_ndrv3 ndrv3 vss 18f
Cwire_ndrv2 ndrv2 vss 18f
Cwire_ndrv1 ndrv1 vss 18f
Cwire_ndrv0 ndrv0 vss 18f
* latch outputs to the controller, 100 um; cmpb runs beside cmp to its load
Cwire_cmp cmp vss 15f
Cwire_cmpb cmpb vss 15f
* clock pin to the latch's clock gate, 100 um
Cwire_clk clk vss 15f
* bias pin to the preamplifier and the latch beside it, 100 um
Cwire_ibias ibias vss 15f

* CONTROLLER
Xctrl clk rst_n en cmp trk rst holdb aon pdrv8 pdrv7 pdrv6 pdrv5 pdrv4 pdrv3 pdrv2 pdrv1 pdrv0 ndrv8 ndrv7 ndrv6 ndrv5 ndrv4 ndrv3 ndrv2 ndrv1 ndrv0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done busy vdd vss sar_ctrl
.ends sar_adc
