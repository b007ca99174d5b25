"""ngspice runs and waveform measurements for the benches."""
