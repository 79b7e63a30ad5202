"""KAHTI scripts, measurements and phase-domain model."""
