"""Measurements for the euclna benches."""
