* nuvtro counter path {path} at {corner}
.lib "{models}" tt
{includes}
{options}

* SUPPLIES
{supplies}

* START
{start}

* HELD INPUTS
{held}

* CELLS
{cells}

* PORT LOADS
{loads}

{initial}
.tran {step} {stop} 0 {tmax}
{control}
.end
