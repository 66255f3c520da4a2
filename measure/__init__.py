"""Thalm measurements."""
