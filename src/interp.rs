// Interpolation kernels: owned by the device-table work.
