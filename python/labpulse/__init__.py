"""Measurements of the labpulse60 benches."""
