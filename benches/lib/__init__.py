"""The benches' measurement library: ngspice runs (spice), waveform measurements (measure), the
PRBS source (prbs), the bench clocks (clocks), and the slice's deck parts and run helpers that
every bench of the slice shares (decks)."""
