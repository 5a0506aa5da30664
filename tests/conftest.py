import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Let the tests import measure without an installed package
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


@pytest.fixture
def run_main(monkeypatch, capsys):
    """Call a script's main() on a case folder and return its printed figures."""

    def call(main, case):
        monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
        main()
        captured = capsys.readouterr()
        return parse_figures(captured.out), captured.err

    return call


@pytest.fixture
def run_script():
    """Run python3 -m measure.NAME the way the sign-off does and return the finished process."""

    def call(module, case):
        environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case))
        return subprocess.run([sys.executable, "-m", f"measure.{module}"], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)

    return call


@pytest.fixture
def cases():
    return CASES

