import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def simulate(deck, folder):
    subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                   check=True, capture_output=True, timeout=120)
    return folder


@pytest.fixture(scope="session")
def rc_folder(tmp_path_factory):
    return simulate("rc.sp", tmp_path_factory.mktemp("rc"))


@pytest.fixture(scope="session")
def cheby_folder(tmp_path_factory):
    return simulate("cheby.sp", tmp_path_factory.mktemp("cheby"))


@pytest.fixture(scope="session")
def excess_folder(tmp_path_factory):
    return simulate("excess.sp", tmp_path_factory.mktemp("excess"))


@pytest.fixture(scope="session")
def loop_folder(tmp_path_factory):
    return simulate("loop.sp", tmp_path_factory.mktemp("loop"))
