# Generator errors

import pathlib
import tomllib


class UdsliceError(ValueError):
    """Bad input to the generator, with a message that names the cause."""


def read_toml(path):
    """A TOML file as a table; a missing or garbled file stops with its name."""
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise UdsliceError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise UdsliceError(f"{path}: {error}") from None
