"""Measurements of the held samples and the test pin."""
