"""Measurements of gibbous-cap benches."""
