"""Kaumix measurement code: reads ngspice's output and works out the benches' figures.

Every function here is product code with pytest tests under tests/."""
