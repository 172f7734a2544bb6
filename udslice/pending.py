# Pending list reader

import pathlib

from .errors import UdsliceError


def read_pending(path):
    """{key: reason} of every row of the pending list. A row starts in the first column, and its key runs to the
    first space or tab."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise UdsliceError(f"{path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.strip().startswith("#"):
            continue
        if line[0] in " \t":
            raise UdsliceError(f"{path}: line {number} is indented, so it is no row")
        key, _, reason = line.replace("\t", " ").partition(" ")
        if not reason.strip():
            raise UdsliceError(f"{path}: {key} gives no reason")
        if key in found:
            raise UdsliceError(f"{path}: {key} is listed twice")
        found[key] = reason.strip()
    return found
