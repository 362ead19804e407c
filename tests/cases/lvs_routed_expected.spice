* Taulis logic block, routed standard cells for LVS
* Written by flow/lvs_netlist.py from tests/cases/lvs_routed.cdl, 13 cells.
* Cells with no devices are left out: sky130_fd_sc_hd__fill_1 (2), sky130_fd_sc_hd__tapvpwrvgnd_1 (1).
.subckt taulis_logic vdd vss clk_seq rst_n en test_en start side hold_exp2 hold_exp1 hold_exp0 cal busy track_en buf_en pre sel_p sel_n zero
XANTENNA_1 hold_exp1 vss vss vdd vdd sky130_fd_sc_hd__diode_2
X_10_ clk_seq hold_exp1 rst_n vss vss vdd vdd count3 sky130_fd_sc_hd__dfrtn_1
X_11_ en test_en start side vss vss vdd vdd _002_ sky130_fd_sc_hd__nor4_1
Xbusy__DFF_NN0_ hold_exp2 hold_exp0 count3 vss vss vdd vdd _003_ sky130_fd_sc_hd__and3_1
Xzero_request.zero__DFF_NN0_ clk_seq cal rst_n vss vss vdd vdd _004_ sky130_fd_sc_hd__dfrtn_1
Xoutput1 _003_ vss vss vdd vdd busy sky130_fd_sc_hd__buf_2
Xoutput2 _002_ vss vss vdd vdd track_en sky130_fd_sc_hd__buf_2
Xoutput3 count3 vss vss vdd vdd buf_en sky130_fd_sc_hd__buf_2
Xoutput4 _003_ vss vss vdd vdd pre sky130_fd_sc_hd__buf_2
Xoutput5 _002_ vss vss vdd vdd sel_p sky130_fd_sc_hd__buf_2
Xoutput6 count3 vss vss vdd vdd sel_n sky130_fd_sc_hd__buf_2
Xoutput7 _004_ vss vss vdd vdd zero sky130_fd_sc_hd__buf_2
XDECAP_2_7 vss vss vdd vdd sky130_fd_sc_hd__decap_4
.ends taulis_logic
