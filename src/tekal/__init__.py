"""Tekal: sizing and layout of switched-capacitor delta-sigma blocks on IHP SG13G2."""

__version__ = "0.1.0"
