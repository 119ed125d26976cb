inductor line
R1 a 0 1k
L1 a b 1n
.end
