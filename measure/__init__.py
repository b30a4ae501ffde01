"""Post-processing of the soaquad testbench waveforms."""
