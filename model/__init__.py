"""Ducaro model."""
