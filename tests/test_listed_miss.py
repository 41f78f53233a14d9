# ------------------------------------------------------------------------------
# test_listed_miss.py   xfail marks tied to the pending list
# ------------------------------------------------------------------------------

import pytest

from conftest import CASES, listed_miss

LISTS = CASES / "pending"


class Differs(AssertionError):
    pass


def test_listed_row_gives_its_reason_and_exception():
    mark = listed_miss("example-case", Differs, LISTS / "listed.txt")
    assert mark.kwargs["reason"] == "kahsettle:miss:example-case the example case fails on this host"
    assert mark.kwargs["raises"] is Differs
    assert mark.kwargs["strict"] is False


def test_longer_name_is_not_taken_for_a_shorter_one():
    with pytest.raises(ValueError, match="lists no kahsettle:miss:example-case$"):
        listed_miss("example-case", Differs, LISTS / "other_row.txt")


def test_row_without_a_reason_fails():
    with pytest.raises(ValueError, match="gives no reason"):
        listed_miss("example-case", Differs, LISTS / "no_reason.txt")


def test_missing_list_fails():
    with pytest.raises(FileNotFoundError):
        listed_miss("example-case", Differs, LISTS / "absent.txt")
