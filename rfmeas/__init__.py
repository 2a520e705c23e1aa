"""Waveform measurements of the register-file benches."""
