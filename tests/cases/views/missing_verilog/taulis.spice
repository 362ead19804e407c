* Small macro netlist
.subckt taulis vdd vss inp topp botp0 clk busy
*.PININFO vdd:B vss:B inp:I topp:O botp0:B clk:I busy:O
Rin inp topp 1k
.ends taulis
