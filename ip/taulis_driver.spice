* Switch driver
.subckt taulis_driver vdd vss clk en track_en off on follow late clk_seq zero short

* gate the clock with en
* The NAND is the only gate on the clock pin, so that nothing switches in power-down
* but its two small gate capacitances, driven from the pin itself.
* n 0.84 stack, p 0.65: about 2 fF on the clock pin
Xgate_pu1 clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xgate_pu2 clock_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xgate_pd1 clock_n clk gate_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgate_pd2 gate_stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer the sequencer clock
* n 0.84, p 1.26: drives one logic input
Xseq_pu clk_seq clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xseq_pd clk_seq clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer the gated clock
* n 0.84, p 1.26: fan-out about 2 into the track gate
Xclock_pu clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xclock_pd clock clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate the track phase with track_en
* track_en changes only while clk is low, and en reaches this gate through the clock.
* n 2 stack, p 1.5: drives the first stage and two phase NORs
Xtrack_pu1 track_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrack_pu2 track_n track_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrack_pd1 track_n clock track_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtrack_pd2 track_stack track_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taper the chain to the turn-off node
* The chain is two stages longer than the taper needs, so that the late phase falls
* and the follow phase rises before the turn-off node lifts the gates in track.
* n 2, p 3: drives the second stage and the late-phase NOR
Xstage1_pu track track_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xstage1_pd track track_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* n 1.5, p 2: drives the third stage and the follow NOR
Xstage2_pu stage2 track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstage2_pd stage2 track vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* n 2, p 2.5: fan-out about 3 into the fourth stage
Xstage3_pu stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xstage3_pd stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* n 6, p 7: fan-out about 3 into the last stage
* The nfet has one finger because the kit's 6/0.15 model with two fingers fails its
* parameter check at ff and 85 C.
Xstage4_pu stage4 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
Xstage4_pd stage4 stage3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pull both gates down through their protection devices
* 24/0.15: gate fall under 40 ps at tt
Xoff_pd off stage4 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* 16/0.15: pre-charges both gates to vdd less a threshold at the start of track
Xoff_pu off stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* damp the turn-off node
* The rising stage4 couples into off through the last stage's gate overlap just
* before off falls, which lifted off about 100 mV above vdd at -40 C.
* 3.55/3.55 MIM to vdd: about 25 fF, which moves the gate's fall by under 1 ps
Xdamp_off off vdd sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55

* delay the late phase
* n 1, p 1.5: small load on the turn-off node
Xdelay1_pu off_n off vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdelay1_pd off_n off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n 2, p 3: holds its output against the gate coupling of the late-phase NOR
Xdelay2_pu off_late off_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdelay2_pd off_late off_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* damp the delay node
* The turn-off node's edges couple into off_n through the delay inverter and about
* 1.5 fF of drawn wiring, which lifted off_n about 90 mV above vdd.
* 3.2/3.2 MIM to vdd: about 20 fF, twice the node's own load
Xdamp off_n vdd sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* form the follow phase
* It is high from the third stage of track to the first stage of hold, so that the
* charge gates follow the boost nodes before any switch gate rises.
* n 1, p 2 in series: four small gates
Xfollow_pu1 follow_stack track_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfollow_pu2 follow stage2 follow_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfollow_pd1 follow track_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfollow_pd2 follow stage2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* form the turn-on phase
* It rises with the turn-off node, so that the gates are charged from vdd through the
* protection devices as well as from the boost capacitors, and falls four stages ahead
* of the turn-off edge, so that the turn-on devices are off before the gates fall.
* n 1.5, p 3 in series: turn-on gate control of both sides
Xon_pu1 on_stack track_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xon_pu2 on stage4 on_stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xon_pd1 on track_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xon_pd2 on stage4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* form the late hold phase
* It rises two stages after the turn-off edge and falls on the second stage of track.
* It must release the bottom plates before the gates rise, or the input is shorted to
* vss through the tie device.
* n 3, p 8 in series: the bottom-plate devices of both sides
Xlate_pu1 late_stack track vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xlate_pu2 late off_late late_stack vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xlate_pd1 late track vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_pd2 late off_late vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gate the short with zero and the gated clock
* zero changes only while clk is low, so the short conducts for the whole clock-high
* phase of a zero-input period and opens with the clock's fall, as the switches do.
* n 0.84 stack, p 0.65: a small load on the clock beside the track gate
Xshort_pu1 short_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xshort_pu2 short_n zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xshort_pd1 short_n clock short_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xshort_pd2 short_stack zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* n 1, p 2: drives the short's 10/0.15 gate, about 20 fF, in about 50 ps
Xshort_inv_pu short short_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshort_inv_pd short short_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends taulis_driver
