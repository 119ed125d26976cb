// ngspice runner: owned by the device-table work.
