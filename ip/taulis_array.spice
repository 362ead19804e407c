* Binary sampling array, one side
.subckt taulis_array top b6 b5 b4 b3 b2 b1 b0 vss

* Terminal c0 of cap_mim_m3_1 is the capm top plate and c1 the met3 bottom plate, as the
* kit's extraction rules order them, so c0 goes to the top plate, away from the substrate.
* Every unit is its own instance because copies made with m share one mismatch draw.
* 1.85/1.85: about 8 fF a unit at nominal capacitance

* group b6, 32 units
Xb6_00 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_01 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_02 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_03 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_04 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_05 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_06 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_07 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_08 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_09 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_10 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_11 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_12 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_13 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_14 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_15 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_16 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_17 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_18 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_19 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_20 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_21 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_22 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_23 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_24 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_25 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_26 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_27 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_28 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_29 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_30 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb6_31 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* group b5, 16 units
Xb5_00 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_01 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_02 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_03 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_04 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_05 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_06 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_07 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_08 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_09 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_10 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_11 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_12 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_13 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_14 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb5_15 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* group b4, 8 units
Xb4_00 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb4_01 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb4_02 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb4_03 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb4_04 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb4_05 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb4_06 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb4_07 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* group b3, 4 units
Xb3_00 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb3_01 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb3_02 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb3_03 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* group b2, 2 units
Xb2_00 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
Xb2_01 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* group b1, 1 unit
Xb1_00 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* termination, 1 unit
Xb0_00 top b0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

.ends taulis_array
