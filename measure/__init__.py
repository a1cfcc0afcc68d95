"""Figures computed from the benches' printed results."""
