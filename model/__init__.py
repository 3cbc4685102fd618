"""Cycle-by-cycle phase-domain model of the Klavik loop."""
