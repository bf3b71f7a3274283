"""Harmonic transfer function model of the CUNIQ receiver."""
