"""gdstk layout generators for sky130A: devices, guard rings and the LNA cells."""
