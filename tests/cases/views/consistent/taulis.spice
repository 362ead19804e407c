* Small macro netlist
.subckt taulis vdd vss inp topp botp0 clk busy cal
*.PININFO vdd:B vss:B inp:I topp:O botp0:B clk:I busy:O cal:I
Rin inp topp 1k
.ends taulis
