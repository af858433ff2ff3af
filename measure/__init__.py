"""Figures of the fermdac benches, taken from ngspice records."""
