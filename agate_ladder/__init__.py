"""Wideband lumped-element models of long sky130 wires."""

__version__ = "0.1.0"
