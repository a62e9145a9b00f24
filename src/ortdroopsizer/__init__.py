"""Sizing and characterisation of the wake-up receiver's digital LDO."""

__version__ = "0.1.0"
