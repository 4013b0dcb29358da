"""CABO measurements: waveform and open-loop figures for the sign-off benches."""
