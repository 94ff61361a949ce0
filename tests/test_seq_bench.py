# -----------------------------------------------------------------------------
# test_seq_bench.py : sequencer testbench runner and its output
# -----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "seq_bench.py"

spec = importlib.util.spec_from_file_location("seq_bench", SCRIPT)
seq_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_bench)

KNOWN = """\
coverage: 6242 cycles, 202 inject pulses, 94 ended in reset, 23 ended in settle
failures = 3
reset_unknowns = 12
tests/seq/seq_tb.sv:327: $finish called at 624224000 (1ps)
"""


def run_script(path_dirs, work):
    environment = dict(os.environ, PATH=os.pathsep.join(str(d) for d in path_dirs),
                       SIGNOFF_DIR=str(work))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def fake_tool(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)


# ---- parsing ----------------------------------------------------------------

def test_known_output():
    assert seq_bench.parse(KNOWN) == {"failures": 3, "reset_unknowns": 12}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "reset_unknowns = 0\n",
    "",
    "failures = 0\nreset_unknowns = x\n",
    "failures = -1\nreset_unknowns = 0\n",
    "failures = 0\nfailures = 2\nreset_unknowns = 0\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse(text)


# ---- tools ------------------------------------------------------------------

def test_missing_tool_fails(tmp_path):
    result = run_script([tmp_path], tmp_path / "work")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_silent_simulator_fails(tmp_path):
    fake_tool(tmp_path, "iverilog", 'while [ "$1" != "-o" ]; do shift; done; touch "$2"\n')
    fake_tool(tmp_path, "vvp", "exit 0\n")
    result = run_script([tmp_path, "/bin", "/usr/bin"], tmp_path / "work")
    assert result.returncode != 0
    assert result.stdout == ""


def test_crashing_simulator_fails(tmp_path):
    fake_tool(tmp_path, "iverilog", 'while [ "$1" != "-o" ]; do shift; done; touch "$2"\n')
    fake_tool(tmp_path, "vvp", 'echo "failures = 0"; echo "reset_unknowns = 0"; exit 139\n')
    result = run_script([tmp_path, "/bin", "/usr/bin"], tmp_path / "work")
    assert result.returncode != 0
    assert result.stdout == ""


# ---- the design -------------------------------------------------------------

def test_sequencer_passes(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nreset_unknowns = 0\n"
