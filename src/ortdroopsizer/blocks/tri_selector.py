"""Tri-state selector."""

from ..netlist import read_sizes
from .chain import SELECTOR_PARTS as PARTS


def read_design(path):
    return read_sizes(path, PARTS)
