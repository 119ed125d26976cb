// Waveform measurements: owned by the solver work.
