// SPICE subcircuit reader
