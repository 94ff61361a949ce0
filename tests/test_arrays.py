# -----------------------------------------------------------------------------
# test_arrays.py : generated unit arrays match the synthesis
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path
import re

from tresq import synthesis

ROOT = Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("gen_arrays", ROOT / "tools" / "gen_arrays.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_arrays_file_is_current():
    counts = synthesis.unit_counts(synthesis.built())
    text = (ROOT / "spice" / "arrays.spice").read_text()
    assert text == generator().render(counts)


def test_arrays_hold_one_unit_per_instance():
    text = (ROOT / "spice" / "arrays.spice").read_text()
    counts = synthesis.unit_counts(synthesis.built())
    blocks = re.findall(r"\.subckt (\S+) top bottom vss\n(.*?)\.ends", text, re.S)
    names = {name: capacitor for name, capacitor, _ in generator().ARRAYS}
    assert sorted(name for name, _ in blocks) == sorted(names)
    for name, body in blocks:
        units = [line for line in body.splitlines() if line.startswith("X")]
        assert len(units) == counts[names[name]]
        assert all(line.endswith("W=5.83 L=5.83 MF=1 m=1") for line in units)
        assert all(line.split()[1:3] == ["top", "bottom"] for line in units)
        loads = {line.split()[0]: line.split()[1:3] for line in body.splitlines() if line.startswith("C")}
        assert loads == {"Ctop": ["top", "vss"], "Cbottom": ["bottom", "vss"], "Cfringe": ["top", "bottom"]}
    assert "CJ" not in names.values()
