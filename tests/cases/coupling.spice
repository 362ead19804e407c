* small extracted netlist with a known coupling
.subckt other inp topp
C1 inp topp 9f
.ends
.subckt macro vdd vss inp inn topp topn
C1 inp topp 1.5e-15
C2 topp inp 0.5f
C3 inn topp 1.75e-15
C4 topn inp 2f
C5 inn topn 3e-15
C6 inp vss 7e-15
C7 topp off 0.25f
C8 off topn 0.25f
C9 topn short 0.5f
C10 botp0 topp 1f
C11 botn0 topn 1f
C12 xswitch_p_boost topp 0.2f
C13 xdriver_clock_n vdd 1f
X1 inp topp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends
