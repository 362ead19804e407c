* Bootstrapped sampling switch
.subckt taulis_switch vdd vss in top gate off on follow late

* sample the input
* 24/0.15: ron 37 to 42 ohm over the input range at tt, under 66 ohm at ss_hot
Xsample top gate in vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* store the boost voltage, capm plate on the boosted node
* 12.1/12.1: 300 fF, about five times the gate node
Xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* tie the bottom plate to the input in track
* 4/0.15: the bottom plate follows the input within tens of ps
Xtie in gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ground the bottom plate in late hold
* 4/0.15: drops the boost node by the held input well inside the hold
Xground boost_bottom late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* connect the boost node to the gate
* 6/0.15: gate rises in under 100 ps
Xturn_on gate pass_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* drive the turn-on gate
* The on phase falls four stages ahead of the turn-off edge, so the turn-on device is
* already off when the gate starts to fall and no boost charge fights the driver.
* 1/0.15: follows the bottom plate in track
Xpass_track pass_gate on boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/0.15: holds the turn-on gate at vdd against the gate's fall
Xpass_hold pass_gate on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* recharge the boost capacitor
* The charge device has a gate of its own, pulled to the bottom plate only in late
* hold. Tied to the switch gate, it would see the boosted node against a grounded
* gate between the sampling edge and the grounding of the bottom plate.
* 6/0.15: recharge time constant about 0.3 ns, ten of them in the hold
Xcharge vdd charge_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* 2/0.15: the charge gate follows the boost node before the bottom plate rises
Xcharge_on charge_gate follow_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42/0.15: one small gate to discharge, with little charge of its own to inject
Xcharge_guard charge_gate vdd charge_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.15: one small gate to discharge, with little charge of its own to inject
Xcharge_off charge_tail late boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the follower gate
* 0.42/0.15: one small gate to drive, with little coupling of its own
Xfollow_track follow_gate follow boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.15: one small gate to drive, with little coupling of its own
Xfollow_hold follow_gate follow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* protect the driver's turn-off device
* 12/0.15: carries the gate charge so that the gate falls in under 40 ps at tt
Xprotect gate vdd off vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

.ends taulis_switch
