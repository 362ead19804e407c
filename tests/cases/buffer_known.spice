* Buffer and comparator stand-ins of known behaviour for the buffer read bench
* Each side reads its held node plus a parabola through both ends of the range,
* bow_p or bow_n high at mid-scale, so the two-point residual of a side is its bow.

.subckt taulis_buffer vdd vss topp topn ibias atest en buf_en pre sel_p sel_n
Rbias vdd ibias 10k
Bread_p read_p vss v = 0.7 + v(topp) + {bow_p} * (1 - (v(topp) - 0.45) * (v(topp) - 0.45) / 0.09)
Bread_n read_n vss v = 0.7 + v(topn) + {bow_n} * (1 - (v(topn) - 0.45) * (v(topn) - 0.45) / 0.09)
Batest atest vss v = v(sel_p) > v(sel_n) ? v(read_p) : v(read_n)
.ends

.subckt taulis_cmp_load gp gn vcmp vbias vss
Cp gp vss 10f
Cn gn vss 10f
.ends
