import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in a scratch folder with the kit's set-up."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(case):
        text = (ROOT / "tests" / "cases" / case).read_text().replace("ROOT/", f"{ROOT}/")
        deck = tmp_path / case
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run
