// Device tables: owned by the device-table work.
