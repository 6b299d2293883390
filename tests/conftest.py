import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "python"))
sys.path.insert(0, str(HERE / "cases"))

from make_two_port import write_cases  # noqa: E402


@pytest.fixture
def cases(tmp_path):
    """The two-port raw files, written afresh for each test."""
    return write_cases(tmp_path)
