"""Measurement code of the quoin-pulse benches."""
