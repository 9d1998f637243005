"""Sizing from the design equations."""
