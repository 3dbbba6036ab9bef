# ----------------------------------------------------------------------
# tests/conftest.py  built grid files for the tests
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def built():
    """Path of a file under build/, or a failure that names the make target."""
    def path(*parts, target="cells"):
        found = ROOT.joinpath("build", *parts)
        if not found.is_file():
            pytest.fail(f"{found.relative_to(ROOT)} is missing; run make {target} first",
                        pytrace=False)
        return found
    return path
