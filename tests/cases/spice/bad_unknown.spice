unknown subcircuit
.include "cells/inverter.spice"
X1 a b vdd 0 nosuchcell
.end
