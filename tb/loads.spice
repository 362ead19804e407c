* Next-stage loads of the held nodes and bottom plates

* Comparator input pair
.subckt taulis_cmp_load gp gn vcmp vbias vss
* input pair, two 4/0.15 fingers a side, in saturation on its own supply
Xp vcmp gp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xn vcmp gn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* tail, about 200 uA from the bench's bias
Xt tail vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends

* DAC drivers holding one array's bottom plates at vss
* Each group's pull-down is at the largest on-resistance that the port table allows,
* 5 kohm divided by the group's unit count, with gates on vdd. One 0.42/0.256 finger a
* unit gives 4.996 kohm at ss, 85 C and 1.62 V, the weakest corner, and less elsewhere,
* as any driver that meets the limit would.
.subckt taulis_dac_load b6 b5 b4 b3 b2 b1 b0 vdd vss
Xb6 b6 vdd vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.256 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
Xb5 b5 vdd vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.256 nf=16 ad=0.974 as=1.096 pd=11.36 ps=12.78
Xb4 b4 vdd vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.256 nf=8 ad=0.487 as=0.609 pd=5.68 ps=7.1
Xb3 b3 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.256 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
Xb2 b2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.256 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xb1 b1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.256 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb0 b0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.256 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* DAC drivers that switch one array's bottom plates between vss and vdd
* Each input holds its group at vss when high, as the stand-in's gate does, and lifts it
* to vdd when low. The pull-downs are those of taulis_dac_load. The pull-ups have the same
* 0.42/0.256 finger a unit, because a wider pull-up adds gate-drain charge that kicks a
* lifted plate above vdd as it returns.
.subckt taulis_dac_drive b6 b5 b4 b3 b2 b1 b0 d6 d5 d4 d3 d2 d1 d0 vdd vss
Xb6 b6 d6 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.256 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
Xb5 b5 d5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.256 nf=16 ad=0.974 as=1.096 pd=11.36 ps=12.78
Xb4 b4 d4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.256 nf=8 ad=0.487 as=0.609 pd=5.68 ps=7.1
Xb3 b3 d3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.256 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
Xb2 b2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.256 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xb1 b1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.256 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb0 b0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.256 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu6 b6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.256 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
Xu5 b5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.256 nf=16 ad=0.974 as=1.096 pd=11.36 ps=12.78
Xu4 b4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.256 nf=8 ad=0.487 as=0.609 pd=5.68 ps=7.1
Xu3 b3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.256 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
Xu2 b2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.256 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
Xu1 b1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.256 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu0 b0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.256 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends taulis_dac_drive
