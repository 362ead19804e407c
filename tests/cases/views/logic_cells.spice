* Small logic block netlist in kit cells
.subckt taulis_logic vdd vss clk_seq rst_n en test_en start side hold_exp2 hold_exp1 hold_exp0 cal busy track_en buf_en pre sel_p sel_n zero
Xreset rst_n en vss vss vdd vdd reset_in sky130_fd_sc_hd__and2_1
Xbusy track_en vss vss vdd vdd busy sky130_fd_sc_hd__inv_1
Xtrack clk_seq test_en reset_in vss vss vdd vdd track_en sky130_fd_sc_hd__dfrtn_1
Xzero clk_seq cal reset_in vss vss vdd vdd zero sky130_fd_sc_hd__dfrtn_1
Xdecap vss vss vdd vdd sky130_fd_sc_hd__decap_4
.ends taulis_logic
