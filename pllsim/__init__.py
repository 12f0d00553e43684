"""Benches, measurements and helpers of the 4.0 GHz FFNSD ring PLL."""
