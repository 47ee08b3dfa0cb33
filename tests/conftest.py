import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    # a run folder would take precedence over the case files
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


@pytest.fixture
def cases():
    return CASES


def run_module(*args):
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT,
                          capture_output=True, text=True)
