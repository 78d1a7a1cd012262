"""Bench drivers that signoff runs as commands."""
