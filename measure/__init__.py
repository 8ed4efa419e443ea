"""Measurement code for the giebel-rx benches."""
