* nuvtro ring {cell} at {corner}, n = {n}, {load}
.lib "{models}" tt
.include "{netlist}"
.include "{enable_netlist}"
{options}
vring ring 0 {vdd}
vperi peri 0 {vdd}
ven en 0 {enable}
{gate}
{stages}
{loads}
.tran {step} {stop} 0 {tmax}
{control}
.end
