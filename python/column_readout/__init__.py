"""Measurement, sizing and trim code of the column readout macro."""
