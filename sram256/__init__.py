"""Measurements and model of the sram256 macro."""
