"""Characterisation with ngspice."""
