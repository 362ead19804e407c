* Taulis logic block (sequencer and zero-input request), co-simulation view
.subckt taulis_logic vdd vss clk_seq rst_n en test_en start side hold_exp2 hold_exp1 hold_exp0 cal busy track_en buf_en pre sel_p sel_n zero

* sense the inputs
Ain [clk_seq rst_n en test_en start side hold_exp2 hold_exp1 hold_exp0 cal] [d_clk_seq d_rst_n d_en d_test_en d_start d_side d_hold_exp2 d_hold_exp1 d_hold_exp0 d_cal] taulis_logic_in
.model taulis_logic_in adc_bridge in_low=0.7 in_high=0.9 rise_delay=10p fall_delay=10p

* run the sequencer and the zero-input request
Alogic [d_clk_seq d_rst_n d_en d_test_en d_start d_side d_hold_exp2 d_hold_exp1 d_hold_exp0 d_cal] [d_busy d_track_en d_buf_en d_pre d_sel_p d_sel_n d_zero] taulis_logic_rtl
.model taulis_logic_rtl d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/rtl/taulis_logic.vvp"]

* Convert to the supply's levels. The high level is the deck's vdd parameter, so
* every deck that instantiates the macro must set .param vdd.
Aout [d_busy d_track_en d_buf_en d_pre d_sel_p d_sel_n d_zero] [busy_b track_en_b buf_en_b pre_b sel_p_b sel_n_b zero_b] taulis_logic_out
.model taulis_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* output buffers, standing for the routed block's own (buf_2, buf_6 and delay buffers)
Xbusy_a busy_m busy_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 0.65/0.15 and 1/0.15: unit drive
Xbusy_b busy_m busy_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xbusy_c busy busy_m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xbusy_d busy busy_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xtrack_a track_m track_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xtrack_b track_m track_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xtrack_c track_en track_m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xtrack_d track_en track_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xbuf_a buf_m buf_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xbuf_b buf_m buf_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xbuf_c buf_en buf_m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xbuf_d buf_en buf_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xpre_a pre_m pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xpre_b pre_m pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xpre_c pre pre_m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xpre_d pre pre_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xselp_a selp_m sel_p_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xselp_b selp_m sel_p_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xselp_c sel_p selp_m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xselp_d sel_p selp_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xseln_a seln_m sel_n_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xseln_b seln_m sel_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xseln_c sel_n seln_m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xseln_d sel_n seln_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xzero_a zero_m zero_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xzero_b zero_m zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
Xzero_c zero zero_m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit drive
Xzero_d zero zero_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive
.ends
