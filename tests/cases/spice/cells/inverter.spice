* Inverter and a two-stage buffer built from it, for the parser tests

.subckt inverter in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
Xn out in vss vss sky130_fd_pr__nfet_01v8
+ w=420000u l=150000u
.ends inverter

.subckt buffer in out vdd vss
X1 in mid vdd vss inverter
X2 mid out vdd vss inverter
Cmid mid vss 0.5fF
.ends
