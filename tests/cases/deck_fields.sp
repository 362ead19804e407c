Deck with fields, side {side}
.include {header}

* one source and its load
V1 a 0 {level}
R1 a 0 1k

.control
op
print v(top{side})
.endc

.end
