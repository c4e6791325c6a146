"""Watnel measurement and model code."""
