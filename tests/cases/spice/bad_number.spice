garbled number
R1 a 0 1k
C1 a 0 1.0.0f
.end
