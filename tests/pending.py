# Rows of the pending list

import pathlib

PENDING = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "pending"


def pending_rows(path=PENDING):
    """{key: reason} of every row of the pending list."""
    rows = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows
