"""Misolt's own layout checks on built GDS files."""
