* Comparator input pair load
.subckt taulis_cmp_load gp gn vcmp vbias vss
* input pair, two 4/0.15 fingers a side, in saturation on its own supply
Xp vcmp gp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xn vcmp gn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* tail, about 200 uA from the bench's bias
Xt tail vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends
