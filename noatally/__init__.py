"""Measurement code for the Noatally pixel benches."""
