"""Sizing tool for column-parallel delta-sigma ADCs on IHP SG13G2."""

__version__ = "0.1.0"
