import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from varpwm import logic

ROOT = Path(__file__).parent.parent

LOG = """frame 1: OUTP 1049 (model 1049), OUTN 1051 (model 1051)
FAIL at 69.092 us: frame 1 fails its parity
failures = 3
rtl/tcount_tb.sv:248: $finish called at 4314209966704 (1fs)
"""


def bench(folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "varpwm.logic"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_figure_from_a_known_log():
    assert logic.figure(LOG, "failures") == 3
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("log", [
    "frame 1: OUTP 0 (model 0), OUTN 0 (model 0)\n",
    "FAIL at 1.000 us: failures = 0 in the line\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 1 2\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_figure_raises(log):
    with pytest.raises(logic.LogicError):
        logic.figure(log, "failures")


def test_missing_tool_fails_without_figures(tmp_path):
    done = bench(tmp_path, path=str(tmp_path / "empty"))
    assert done.returncode != 0
    assert "not on PATH" in done.stderr
    assert "=" not in done.stdout


def test_benches_pass_on_the_design(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    done = bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "tcount_tb.log").exists()
    assert (tmp_path / "tcount_reset_tb.log").exists()
