* Taulis sampling core
.include taulis_switch.spice
.include taulis_driver.spice
.include taulis_array.spice

.subckt taulis_core vdd vss inp inn topp topn
+ botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en track_en clk_seq zero

* drive both sides from one turn-off node
Xdriver vdd vss clk en track_en off on follow late clk_seq zero short taulis_driver

* sample both inputs
* Hold feedthrough is cancelled by drawn wiring with no device of its own, so it is
* absent here and LVS ignores it. Under each switch a met4 plate of the top plate lies
* over a met3 plate of the other side's input (inn under topp, inp under topn), sized in
* the layout script so that the extraction gives the same input-to-top coupling as the
* switch's own wiring, 2.4 fF.
Xswitch_p vdd vss inp topp gatep off on follow late taulis_switch
Xswitch_n vdd vss inn topn gaten off on follow late taulis_switch

* hold the samples on the arrays
Xarray_p topp botp6 botp5 botp4 botp3 botp2 botp1 botp0 vss taulis_array
Xarray_n topn botn6 botn5 botn4 botn3 botn2 botn1 botn0 vss taulis_array

* short the top plates for a zero-input sample
* One finger, so that its two diffusions, and so the two top plates' junctions and
* overlaps, are mirror images.
* 10/0.15: about 150 ohm at ss and 85 C, so that the loop's time constant, (R/2) C_held
* plus R_return C_array with the bottom-plate stand-ins at their bound, is about 100 ps and
* a 0.6 V difference settles to microvolts in the 1.3 ns of track
Xshort topp short topn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends taulis_core
