"""Nbias measurement code."""
