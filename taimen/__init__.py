"""Taimen measurement and bench support."""
