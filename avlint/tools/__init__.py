"""Drivers of external programs, one module each."""
