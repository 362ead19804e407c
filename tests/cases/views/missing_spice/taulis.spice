* Small macro netlist
.subckt taulis vdd vss inp topp clk busy
*.PININFO vdd:B vss:B inp:I topp:O clk:I busy:O
Rin inp topp 1k
.ends taulis
