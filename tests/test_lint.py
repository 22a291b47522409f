# ----------------------------------------------------------------------------
# test_lint.py: the project's lint rules catch pyflakes faults
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

from conftest import CASES, ROOT

RUFF = Path(sys.executable).parent / "ruff"

def _ruff(*paths):
    return subprocess.run([str(RUFF), "check", "--no-cache", "--output-format", "concise", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)

def test_each_fault_is_caught():
    result = _ruff(CASES / "lint" / "faults.py")
    assert result.returncode == 1
    assert {"F401", "F811", "F821"} <= {word.rstrip(":") for line in result.stdout.splitlines() for word in line.split()[1:2]}
