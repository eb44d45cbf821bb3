"""Measurement and simulation helpers of the metlc benches."""
