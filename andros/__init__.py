"""ANDROS: sizing of the SKY130 quadrature generator."""

__version__ = "0.1.0"


class AndrosError(Exception):
    """An input or result that the tool refuses, with the cause in the message."""
