"""Measurement code for the KIEBAL benches."""
