"""ANDROS: sizing of the SKY130 quadrature generator."""

__version__ = "0.1.0"


import tomllib
from pathlib import Path


class AndrosError(Exception):
    """An input or result that the tool refuses, with the cause in the message."""


def read_toml(path, what, error=AndrosError):
    """A TOML file as a dict, or the given error naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{what} {path} is not valid TOML: {problem}") from None
