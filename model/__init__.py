"""Blaquad measurement, block characterisation and loop model."""
