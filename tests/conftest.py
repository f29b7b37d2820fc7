# ------------------------------------------------------------------------
# conftest.py
# Shared helpers for the bench tests
# ------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dasil import check_fo

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")


def figures_of(output, bench, corner):
    """Figures of one bench and corner from the summary line that signoff sim prints."""
    for line in output.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            pairs = [item.split("=") for item in match.group(3).split(", ")]
            return {name: float(value) for name, value in pairs}
    raise AssertionError(f"no '{bench} {corner}:' line in signoff sim output:\n{output}")


@pytest.fixture
def bench_project(tmp_path):
    """A copy of the sign-off set-up whose netlists come from a chosen family file."""

    def make(family_file, block="coupled_vco_8g7"):
        check_fo.bench_copy(family_file, tmp_path, block)
        return tmp_path

    return make


def tool_environment():
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment['PATH']}"
    return environment


def signoff_sim(project, *arguments, family_file=None):
    """Output of signoff sim, which exits non-zero when a row is missed, so its summary line decides."""
    if shutil.which("signoff") is None:
        raise AssertionError("signoff is not on PATH")
    environment = tool_environment()
    if family_file is not None:
        environment["DASIL_FAMILY"] = str(family_file)
    result = subprocess.run(["signoff", "sim", "signoff/coupled_vco_8g7.toml", *arguments],
                            cwd=project, env=environment, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise AssertionError(f"signoff sim failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout
