* Small macro netlist
.subckt taulis vdd vss inp topp clk busy cal
*.PININFO vdd:B vss:B inp:I topp:O clk:I busy:O cal:I
Rin inp topp 1k
.ends taulis
