"""Blocks built from the primitives: schematics first, layouts as they are drawn."""
