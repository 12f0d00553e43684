"""Behavioural model of the PLL: linear loop, phase-domain oscillator and the ngspice loop."""
