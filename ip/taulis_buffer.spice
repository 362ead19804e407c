* Taulis test buffer
.subckt taulis_buffer vdd vss topp topn ibias atest en buf_en pre sel_p sel_n

* gate buf_en with en
Xbias_nand_a bias_off buf_en bias_nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xbias_nand_b bias_nand_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xbias_nand_c bias_off buf_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xbias_nand_d bias_off en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xbias_inv_n bias_on bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate, static control
Xbias_inv_p bias_on bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control

* gate pre with en
Xpre_nand_a pre_off pre pre_nand_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: turns the pre-charge device on in 0.5 ns
Xpre_nand_b pre_nand_mid en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: turns the pre-charge device on in 0.5 ns
Xpre_nand_c pre_off pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: turns the pre-charge device off in 1 ns
Xpre_nand_d pre_off en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: turns the pre-charge device off in 1 ns

* gate sel_p with en
Xselp_nand_a selp_off sel_p selp_nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xselp_nand_b selp_nand_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xselp_nand_c selp_off sel_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xselp_nand_d selp_off en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xselp_inv_n selp_on selp_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate, static control
Xselp_inv_p selp_on selp_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control

* gate sel_n with en
Xseln_nand_a seln_off sel_n seln_nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xseln_nand_b seln_nand_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xseln_nand_c seln_off sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xseln_nand_d seln_off en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control
Xseln_inv_n seln_on seln_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate, static control
Xseln_inv_p seln_on seln_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate, static control

* reference diode, never switched so a bias applied early or late has a path
Xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2 x 10/0.5: vdsat near 65 mV at 5 uA

* mirror gate switch and pull-up
Xbias_sw_n ibias bias_on bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no steady current
Xbias_sw_p ibias bias_off bias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no steady current
Xbias_up bias bias_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no steady current

* Each follower runs at three times the tester's 5 uA. At 5 uA a follower small
* enough for the 80 fF gate limit gives a pin time constant near 90 ns at ff_hot.
* The transmission gates' pfets are lvt because a pfet_01v8 and nfet_01v8 pair
* is open near 0.9 V at ss_cold, inside the range of the followers' sources.

* P side follower
Xsrc_p srcp bias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 3:1 for 15 uA, gm over 113 uS at ff_hot
Xfol_p vss topp srcp srcp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 12/0.5: gate under 80 fF, 100 mV headroom at ss_cold
Xoff_p srcp bias_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the source at vss when off
Xtg_pn srcp selp_on atest vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: carries the low levels at ff
Xtg_pp srcp selp_off atest vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ lvt 40/0.35: under 1 kohm above 0.85 V at ss_cold

* N side follower
Xsrc_n srcn bias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 3:1 for 15 uA, gm over 113 uS at ff_hot
Xfol_n vss topn srcn srcn sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 12/0.5: gate under 80 fF, 100 mV headroom at ss_cold
Xoff_n srcn bias_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the source at vss when off
Xtg_nn srcn seln_on atest vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: carries the low levels at ff
Xtg_np srcn seln_off atest vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ lvt 40/0.35: under 1 kohm above 0.85 V at ss_cold

* pin pre-charge
Xpre atest pre_off vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 80/0.35: 5 pF above the highest read in one cycle, leaks under 1 nA at ff_hot
.ends
