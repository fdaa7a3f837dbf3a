"""Checks of our own on drawn cells."""
