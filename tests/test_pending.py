# Pending list reader tests

import pathlib

import pytest

from udslice.errors import UdsliceError
from udslice.pending import read_pending


def listed(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# Read rows past comments and blank lines
def test_rows_and_reasons(tmp_path):
    path = listed(tmp_path, "# Open items\n\nrequest:cell:trng_bit     not drawn yet   \n  # an indented comment\n"
                            "udslice:routed\tafter a tab\n")
    assert read_pending(path) == {"request:cell:trng_bit": "not drawn yet", "udslice:routed": "after a tab"}


def test_committed_list_reads():
    rows = read_pending(pathlib.Path(__file__).resolve().parents[1] / "signoff" / "pending")
    print(f"signoff/pending: {len(rows)} rows")
    assert rows and all(rows.values())


# Refuse a garbled list
@pytest.mark.parametrize("text, match", [
    ("request:cell:trng_bit\n", "request:cell:trng_bit gives no reason"),
    ("request:cell:trng_bit    \n", "gives no reason"),
    ("# Open items\n  request:cell:trng_bit indented\n", "line 2 is indented"),
    ("request:cell:trng_bit not drawn\nrequest:cell:trng_bit again\n", "request:cell:trng_bit is listed twice"),
])
def test_garbled_list_fails(tmp_path, text, match):
    with pytest.raises(UdsliceError, match=match):
        read_pending(listed(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(UdsliceError, match="No such file"):
        read_pending(tmp_path / "pending")
