#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq_bench.py : Icarus testbench of the test sequencer
# ---------------------------------------------------------------------------
"""Icarus run of tests/seq/seq_tb.sv around rtl/seq.sv, printing its two figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/seq.sv", "tests/seq/seq_tb.sv"]
FIGURES = ("failures", "reset_unknowns")
TIME_LIMIT = 600                 # s, for each tool


class BenchError(Exception):
    pass


# ---- testbench output -----------------------------------------------------

def parse(text):
    """Return the figures printed by the testbench, or raise BenchError."""
    figures = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise BenchError(f"{name}: printed {len(lines)} times, expected once")
        if not re.fullmatch(r"\d+", lines[0]):
            raise BenchError(f"{name}: unreadable value '{lines[0]}'")
        figures[name] = int(lines[0])
    return figures


# ---- tools ----------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {TIME_LIMIT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(work):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "seq_tb.vvp"
    image.unlink(missing_ok=True)

    run([tool("iverilog"), "-g2012", "-o", str(image)] + SOURCES, work / "iverilog.log")
    if not image.is_file():
        raise BenchError("iverilog wrote no simulation image")

    output = run([tool("vvp"), "-n", str(image)], work / "vvp.log")
    if not output.strip():
        raise BenchError("vvp printed nothing")
    return parse(output)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench")
    try:
        figures = simulate(work.resolve())
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
