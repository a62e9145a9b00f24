"""TSPC latch."""

from ..netlist import read_sizes
from .chain import LATCH_PARTS as PARTS


def read_design(path):
    return read_sizes(path, PARTS)
