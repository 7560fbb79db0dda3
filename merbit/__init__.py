"""Sizing and sign-off support for the Merbit 8T SRAM on IHP SG13G2."""

__version__ = "0.1.0"
