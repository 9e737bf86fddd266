"""Nepta anti-alias filter: raw-file reader, measurements and trim search."""

__version__ = "0.1.0"
