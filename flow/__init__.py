"""Thalm logic flow."""
