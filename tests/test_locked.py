# ----------------------------------------------------------------------
# tests/test_locked.py  reader of the locked specification tables
# ----------------------------------------------------------------------

import pytest

from locked import BLOCK, CROSSINGS, bound


def test_both_tables_give_row_5():
    for table in (BLOCK, CROSSINGS):
        assert bound("startup_time", "max", table) > 0
        assert bound("startup_forced", "min", table) > 0


@pytest.mark.parametrize("row, side", [("no_such_row", "min"), ("startup_time", "min"),
                                       ("f3db", "max")])
def test_missing_row_or_side_fails(row, side):
    with pytest.raises(LookupError, match="no single row"):
        bound(row, side)


@pytest.mark.parametrize("text", ['[[spec]]\nname = "iref"\nmin = "7"\n',
                                  '[[spec]]\nname = "iref"\nmin = true\n'])
def test_garbled_bound_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(LookupError, match="not a number"):
        bound("iref", "min", path)


def test_row_given_twice_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "iref"\nmin = 7\n' * 2)
    with pytest.raises(LookupError, match="no single row"):
        bound("iref", "min", path)
