"""Rickl: SKY130 layout primitives and RF-harvesting blocks."""
