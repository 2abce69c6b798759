"""Simulation with ngspice on the kit's models."""
