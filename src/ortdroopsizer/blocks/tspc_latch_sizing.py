"""TSPC latch block of the sizing flow."""

from .chain_sizing import ChainCell

BLOCK = ChainCell("tspc_latch")
