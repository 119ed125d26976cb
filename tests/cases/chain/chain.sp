* nuvtro five-stage chain at tt
.lib "{models}" tt
.include "{inverter}"
.include "{nand}"
{options}

* SUPPLIES
vkapwr kapwr 0 1.8
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0

* INPUT, ONE RISING AND ONE FALLING EDGE
vin in 0 {input}

* STAGES
xs1 in kapwr vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
xs2 n1 vpwr vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__nand2_1
xs3 n2 kapwr vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
xs4 vpwr n3 vgnd vgnd vpwr vpwr n4 sky130_fd_sc_hd__nand2_1
xs5 n4 kapwr vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__lpflow_clkinvkapwr_1

* FANOUT, OUTPUTS OPEN
xf1 n1 kapwr vgnd vgnd vpwr vpwr f1 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
xf2 n2 kapwr vgnd vgnd vpwr vpwr f2 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
xf3 n3 kapwr vgnd vgnd vpwr vpwr f3 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
xf4 n4 kapwr vgnd vgnd vpwr vpwr f4 sky130_fd_sc_hd__lpflow_clkinvkapwr_1

cload out 0 {load}
.tran {step} {stop} 0 {tmax}

* DELAY, STAGE OUTPUT EDGE
.meas tran delay1_fall trig v(in) val={input_rise} rise=1 targ v(n1) val={output_fall} fall=1
.meas tran delay1_rise trig v(in) val={input_fall} fall=1 targ v(n1) val={output_rise} rise=1
.meas tran delay2_rise trig v(n1) val={input_fall} fall=1 targ v(n2) val={output_rise} rise=1
.meas tran delay2_fall trig v(n1) val={input_rise} rise=1 targ v(n2) val={output_fall} fall=1
.meas tran delay3_fall trig v(n2) val={input_rise} rise=1 targ v(n3) val={output_fall} fall=1
.meas tran delay3_rise trig v(n2) val={input_fall} fall=1 targ v(n3) val={output_rise} rise=1
.meas tran delay4_rise trig v(n3) val={input_fall} fall=1 targ v(n4) val={output_rise} rise=1
.meas tran delay4_fall trig v(n3) val={input_rise} rise=1 targ v(n4) val={output_fall} fall=1
.meas tran delay5_fall trig v(n4) val={input_rise} rise=1 targ v(out) val={output_fall} fall=1
.meas tran delay5_rise trig v(n4) val={input_fall} fall=1 targ v(out) val={output_rise} rise=1

* SLEW BETWEEN THE LOWER AND UPPER THRESHOLDS, BEFORE THE DERATE
.meas tran slew1_rise trig v(n1) val={lower_rise} rise=1 targ v(n1) val={upper_rise} rise=1
.meas tran slew1_fall trig v(n1) val={upper_fall} fall=1 targ v(n1) val={lower_fall} fall=1
.meas tran slew2_rise trig v(n2) val={lower_rise} rise=1 targ v(n2) val={upper_rise} rise=1
.meas tran slew2_fall trig v(n2) val={upper_fall} fall=1 targ v(n2) val={lower_fall} fall=1
.meas tran slew3_rise trig v(n3) val={lower_rise} rise=1 targ v(n3) val={upper_rise} rise=1
.meas tran slew3_fall trig v(n3) val={upper_fall} fall=1 targ v(n3) val={lower_fall} fall=1
.meas tran slew4_rise trig v(n4) val={lower_rise} rise=1 targ v(n4) val={upper_rise} rise=1
.meas tran slew4_fall trig v(n4) val={upper_fall} fall=1 targ v(n4) val={lower_fall} fall=1
.meas tran slew5_rise trig v(out) val={lower_rise} rise=1 targ v(out) val={upper_rise} rise=1
.meas tran slew5_fall trig v(out) val={upper_fall} fall=1 targ v(out) val={lower_fall} fall=1
.end
