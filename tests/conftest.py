import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture
def ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(deck_text, name="case"):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(deck_text)
        # an empty .spiceinit keeps a user's own settings out of the case
        (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                                text=True, timeout=300, env={**os.environ, "HOME": str(tmp_path)})
        return result, parse_values(result.stdout)

    return run
