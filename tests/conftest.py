import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_lacis(*args, cwd):
    env = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "lacis", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture
def lacis(tmp_path):
    """Run the lacis command in an empty folder."""
    def call(*args):
        return run_lacis(*args, cwd=tmp_path)
    call.folder = tmp_path
    return call


def written_cases(factory, script):
    """Run a case generator of tests/cases into a fresh temporary folder."""
    folder = factory.mktemp(os.path.splitext(script)[0])
    env = dict(os.environ, PYTHONPATH=ROOT)
    subprocess.run([sys.executable, os.path.join(CASES, script), str(folder)], check=True, timeout=120, env=env)
    return folder


def one_line_error(result):
    """A refused input: exit status 2, nothing on stdout and one line on stderr."""
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("lacis: error: ")
    return lines[0]
