"""Measurement and simulation helpers for the homingtimer benches."""
