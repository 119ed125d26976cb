* nuvtro arc bench {cell} at {corner}
.lib "{models}" tt
.include "{netlist}"
{options}
xdut {ports} {cell}
{supplies}
{inputs}
{initial}
cload {output} 0 {load}
.tran {step} {stop} 0 {tmax}
{control}
.end
