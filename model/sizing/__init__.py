"""Sizing tables."""
