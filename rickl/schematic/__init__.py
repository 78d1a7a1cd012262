"""Schematics written from parameter sets."""
