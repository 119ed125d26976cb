pulse source into an RC chain
V1 a 0 pulse(0 1.8 0.5n 20p 30p 1n 3n)
R1 a b 1k
C1 b 0 10f
R2 b c 2.2k
C2 c 0 5f
.tran 1p 6n
.end
