"""Measurement code: turns the benches' wrdata files into the specification's figures."""
