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
