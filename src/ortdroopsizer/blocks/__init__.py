"""Blocks of the regulator, one module each."""
