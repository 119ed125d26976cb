* nuvtro charge steps on clkinvkapwr_1 and single transistors
.lib {models_lib} tt
.include {cells}
{options}

vkapwr kapwr 0 1.8
vgnd vgnd 0 0

* INVERTER INPUT STEP
va a 0 pwl(0 0 1n 0 1.02n 1.8)
xinv a kapwr vgnd vgnd kapwr kapwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_1
cload y 0 1f

* NFET DRAIN AND BODY STEPS
vnd nd 0 pwl(0 0 1n 0 1.02n 1.8)
xnd nd vgnd vgnd vgnd sky130_fd_pr__nfet_01v8 w=420000u l=150000u
vnb nb 0 pwl(0 0 1n 0 1.02n -1.8)
xnb vgnd vgnd vgnd nb sky130_fd_pr__nfet_01v8 w=420000u l=150000u

* PFET DRAIN AND BODY STEPS
vpd pd 0 pwl(0 1.8 1n 1.8 1.02n 0)
xpd pd kapwr kapwr kapwr sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
vpb pb 0 pwl(0 1.8 1n 1.8 1.02n 3.6)
xpb kapwr kapwr kapwr pb sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u

.tran 1p 4n 0 1p

.control
run
wrdata {output} i(va) i(vnd) i(vnb) i(vpd) i(vpb) v(y)
.endc
.end
