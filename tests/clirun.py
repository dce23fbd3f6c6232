"""Command-line runs for tests"""

import os
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent


def run_module(module, *arguments, cwd, env=None):
    """Run python -m module outside signoff and return the finished process."""
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY))
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, "-m", module, *arguments],
        cwd=cwd, env=environment, capture_output=True, text=True,
    )


def parse_figures(stdout):
    """Return the name = value lines of a command's output."""
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def assert_one_error_line(result, program, *words):
    """Check that a command failed with one error line naming all the words."""
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{program}: error:")
    for word in words:
        assert word in lines[0]
