"""Bidrow measurement code."""
