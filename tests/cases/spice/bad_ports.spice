port count
.include "cells/inverter.spice"
X1 a b vdd inverter
.end
