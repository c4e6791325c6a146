"""Watnel rate model."""
