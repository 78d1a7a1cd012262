"""Rectifier models."""
