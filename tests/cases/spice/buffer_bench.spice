Buffer bench with a ramp input
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "cells/inverter.spice"
.param supply=1.8

Vdd vdd 0 DC {supply}
Vin in 0 PWL(0 0 100p 0
+ 120p 1.8 2n 1.8)   ; 20 ps ramp
Xbuf in out vdd 0 buffer
Cload out 0 2fF

.temp 25
.options gmin=1e-15 reltol=1e-4
.ic v(out)=0 v(xbuf.mid)=1.8
.tran 1p 2n 0 10p
.meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
.control
run
wrdata out.txt v(out)
.endc
.end
