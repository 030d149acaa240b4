"""Measurements and model of the TUSMIX mixer macro."""
