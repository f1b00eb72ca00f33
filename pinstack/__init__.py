"""Measurement and post-processing for the pinstack benches."""
