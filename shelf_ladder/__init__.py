"""Measurement and bench code for the shelf-ladder filter."""
