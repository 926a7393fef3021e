"""Measurement code of the mellow-sar converter."""
