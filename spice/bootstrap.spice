.subckt bootstrap in out on vdd vss
* BEGIN SIZES
* switch: lvt, 250 ohm at ss_cold with 1.5x for body effect at 1.2 V in, half the 500 ohm budget
.param w_switch=4.5
* switch: minimum length for Ron
.param l_switch=0.15
* input tap: charges the boost cap bottom to vin in a few ns
.param w_tap=2
* input tap: minimum length
.param l_tap=0.15
* boost cap: 15 x 15 um MIM, about 0.47 pF, over ten times the gate load it boosts
.param w_boost=15
* boost cap: square
.param l_boost=15
* gate current limit: its gate sits on the bottom plate, so it passes a steady current and the switch gate ramps over 19 to 35 ns (10 to 90 %)
.param w_limit=0.42
* gate current limit: length sets the ramp
.param l_limit=12
* bottom plate anchor: 12 x 12 um MIM, about 0.29 pF, holds the floating plate pair's dip at turn-on to about 20 mV under the input (stress bench, ff_hot)
.param w_anchor=12
* logic and small switches: minimum width
.param w_small=0.42
* logic and small switches: minimum length
.param l_small=0.15
* gate discharge: long, so the gate comes down over a few ns and the top plate can follow
.param l_discharge=1
* discharge midpoint cap: nfet gate of about 5 fF, above the discharge device's gate coupling, so the rising onb no longer kicks the midpoint over vdd (stress bench, ff_hot)
.param w_midcap=0.6
* discharge midpoint cap: length as the discharge device's
.param l_midcap=1
* boost cap bottom discharge
.param w_bottom=1
* on inverter: PMOS twice the minimum NMOS
.param wp_inverter=0.84
* END SIZES

* SWITCH
XMswitch in gate out vss sky130_fd_pr__nfet_01v8_lvt w={w_switch} l={l_switch} nf=1 ad={w_switch*0.29} as={w_switch*0.29} pd={2*(w_switch+0.29)} ps={2*(w_switch+0.29)}

* ON INVERTER
XMinverter_n onb on vss vss sky130_fd_pr__nfet_01v8 w={w_small} l={l_small} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}
XMinverter_p onb on vdd vdd sky130_fd_pr__pfet_01v8 w={wp_inverter} l={l_small} nf=1 ad={wp_inverter*0.29} as={wp_inverter*0.29} pd={2*(wp_inverter+0.29)} ps={2*(wp_inverter+0.29)}

* BOOST CAPACITOR
* The MIM bottom plate (metal3) sits on the bottom node, so its substrate load is charged by the input, not taken from the boost.
XCboost top bottom sky130_fd_pr__cap_mim_m3_1 w={w_boost} l={l_boost}
* estimated wire and plate-to-substrate loads until the cell is drawn
Cbottom bottom vss 25f
* At turn-on the plate pair floats until the tap conducts and gives up the charge that raises the precharge gate; the anchor keeps that dip small.
XCanchor bottom vss sky130_fd_pr__cap_mim_m3_1 w={w_anchor} l={w_anchor}
Ctop top vss 5f

* PRECHARGE WHILE OFF
* The PMOS wells here sit on the top plate, which dips at most 0.1 V under vdd, too little to forward-bias their junctions.
XMcharge top charge_gate vdd top sky130_fd_pr__pfet_01v8 w={w_small} l={l_small} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}
XMbottom bottom onb vss vss sky130_fd_pr__nfet_01v8 w={w_bottom} l={l_small} nf=1 ad={w_bottom*0.29} as={w_bottom*0.29} pd={2*(w_bottom+0.29)} ps={2*(w_bottom+0.29)}

* BOOST WHILE ON
XMtap in gate bottom vss sky130_fd_pr__nfet_01v8_lvt w={w_tap} l={l_tap} nf=1 ad={w_tap*0.29} as={w_tap*0.29} pd={2*(w_tap+0.29)} ps={2*(w_tap+0.29)}
XMlimit limited bottom top top sky130_fd_pr__pfet_01v8 w={w_limit} l={l_limit} nf=1 ad={w_limit*0.29} as={w_limit*0.29} pd={2*(w_limit+0.29)} ps={2*(w_limit+0.29)}
XMfeed gate feed limited top sky130_fd_pr__pfet_01v8 w={w_small} l={l_small} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}

* FEED: vdd while off, follows the bottom plate while on
XMfeed_off feed on vdd vdd sky130_fd_pr__pfet_01v8 w={w_small} l={l_small} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}
XMfeed_on feed on bottom vss sky130_fd_pr__nfet_01v8 w={w_small} l={l_small} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}
XMfeed_hold feed gate bottom vss sky130_fd_pr__nfet_01v8 w={w_small} l={l_small} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}

* PRECHARGE GATE
* A fast feed of its own keeps the precharge off while the switch gate is still ramping.
XMcharge_feed charge_gate feed top top sky130_fd_pr__pfet_01v8 w={w_small} l={l_small} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}

* GATE DISCHARGE
* The cascode at vdd keeps the discharge device under vdd while the gate is boosted.
* The long discharge device slows the fall, so the tap opens and the top plate comes down before the gate is far below it.
XMcascode gate vdd mid vss sky130_fd_pr__nfet_01v8 w={w_small} l={l_small} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}
* The midpoint floats while the gate is boosted; its own cap holds it under vdd when onb rises.
XMmidcap vss mid vss vss sky130_fd_pr__nfet_01v8 w={w_midcap} l={l_midcap} nf=1 ad={w_midcap*0.29} as={w_midcap*0.29} pd={2*(w_midcap+0.29)} ps={2*(w_midcap+0.29)}
XMdischarge mid onb vss vss sky130_fd_pr__nfet_01v8 w={w_small} l={l_discharge} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}

* PRECHARGE GATE DISCHARGE
* Pulled to the bottom plate rather than to vss: the precharge then stays off until the top plate is back at vdd.
XMcharge_cascode charge_gate vdd charge_mid vss sky130_fd_pr__nfet_01v8 w={w_small} l={l_small} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}
XMcharge_discharge charge_mid onb bottom vss sky130_fd_pr__nfet_01v8 w={w_small} l={l_small} nf=1 ad={w_small*0.29} as={w_small*0.29} pd={2*(w_small+0.29)} ps={2*(w_small+0.29)}
.ends bootstrap
