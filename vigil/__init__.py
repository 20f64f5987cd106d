"""VIGIL design code: kit access, sizing tables, trim and measurements."""
