"""Parameterised layout generators; each returns a klayout cell with labelled pins."""
