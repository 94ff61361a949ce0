# -----------------------------------------------------------------------------
# test_seq_cosim.py : the d_cosim wrapper counts one p1 edge a period
# -----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tests/seq/seq_cosim_tb.sv", "benches/include/seq_cosim.sv", "rtl/seq.sv"]


def test_wrapper_holds_the_count_through_x_and_a_repeated_edge(tmp_path):
    image = tmp_path / "seq_cosim_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT, check=True,
                   capture_output=True, text=True, timeout=120)
    text = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, check=True, capture_output=True, text=True,
                          timeout=120).stdout

    figures = dict(re.findall(r"^(\w+_reset_periods) = (\S+)$", text, re.MULTILINE))
    assert figures == {"wrapped_reset_periods": "32.00", "bare_reset_periods": "16.00"}
    assert len(re.findall(r"^seq_cosim: p1 rose through x from", text, re.MULTILINE)) == 60

    # sel is tied high from the start and never changes, so it raises no event
    assert re.findall(r"^(\w+)_bus_sel = (\S+)$", text, re.MULTILINE) == [("wrapped", "1"), ("bare", "1")]
    ignored = re.findall(r"^seq_cosim: p1 rose again at (\S+) ns, (\S+) ns after", text, re.MULTILINE)
    assert ignored == [("2010.300", "3.000")]
