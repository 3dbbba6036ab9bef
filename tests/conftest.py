# ----------------------------------------------------------------------
# tests/conftest.py  built files and planted faults for the tests
# ----------------------------------------------------------------------

import shutil
import subprocess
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


@pytest.fixture(scope="session")
def planted():
    """Copies of project files under a folder, with a deliberate test bug applied."""
    def apply(folder, patch, *parts):
        assert patch.read_text().startswith("Deliberate test bug")
        tool = shutil.which("patch")
        if tool is None:
            pytest.fail("patch is not on PATH, so the planted fault cannot be tried")
        for part in parts:
            source, copy = ROOT / part, folder / part
            copy.parent.mkdir(parents=True, exist_ok=True)
            if source.is_dir():
                shutil.copytree(source, copy)
            else:
                shutil.copy(source, copy)
        done = subprocess.run([tool, "-p1", "-i", str(patch)], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        return folder
    return apply
