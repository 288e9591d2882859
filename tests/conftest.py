# ==================================================================
# conftest.py  Shared fixtures for the bedcol tests
# ==================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def sky130_text():
    return (CASES / "fixed_sky130.toml").read_text()


@pytest.fixture
def write_config(tmp_path, sky130_text):
    """Write a copy of the SKY130 configuration with some keys replaced."""
    def write(name="sky130", **replace):
        text = sky130_text
        for key, value in replace.items():
            text, count = re.subn(rf"(?m)^{key}\s*=.*$", f"{key} = {value}", text)
            assert count == 1, key
        path = tmp_path / f"{name}.toml"
        path.write_text(text)
        return path
    return write


def run_post(script, folder, *arguments):
    """A bench's post script on a run folder, as signoff runs it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
