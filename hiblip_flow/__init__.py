"""The flow around the generators: building the sweep, its benches, the random sweep, timing and pictures."""
