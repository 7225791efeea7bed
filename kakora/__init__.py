"""Measurement and model code of the kakora receive front end."""
