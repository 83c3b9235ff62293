"""Measurements on the waveforms and sweeps that the channel's benches write."""
