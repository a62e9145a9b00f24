"""Tri-state selector block of the sizing flow."""

from .chain_sizing import ChainCell

BLOCK = ChainCell("tri_selector")
