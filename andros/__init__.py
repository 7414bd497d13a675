"""ANDROS: sizing of the SKY130 quadrature generator."""

__version__ = "0.1.0"


import os
import tempfile
import tomllib
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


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


def templates():
    """The jinja2 environment of the tool's templates, which fails on an undefined name."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def display_path(path):
    """A path as written into generated files: relative to the working folder where it lies below it."""
    path = Path(path).resolve()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.as_posix()


def write_all(outputs):
    """Write every output only once all are staged, each through a temporary file.

    A target that exists and is not a plain file is refused before anything is replaced."""
    targets = [Path(path) for path in outputs]
    for path in targets:
        if path.exists() and not path.is_file():
            raise AndrosError(f"cannot write {path}: it exists and is not a file")
    mask = os.umask(0)
    os.umask(mask)
    staged = []
    try:
        for path, text in zip(targets, outputs.values()):
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            os.chmod(temporary, 0o666 & ~mask)
            staged.append((temporary, path))
        for temporary, path in staged:
            os.replace(temporary, path)
    except OSError as problem:
        raise AndrosError(f"cannot write the outputs: {problem}") from None
    finally:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
