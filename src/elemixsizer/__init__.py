"""Sizing, drawing and sign-off of a SKY130 down-conversion mixer front end."""

__version__ = "0.1.0"
