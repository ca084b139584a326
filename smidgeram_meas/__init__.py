"""Measurements on ngspice raw files for the SmidgeRAM benches."""
