# ---------------------------------------------------------------------------
# test_ki_core_pex.py : finger merge of the extracted Ki core
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ki_core_pex", ROOT / "layout" / "ki_core_pex.py")
pex = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pex)

NFET = "sky130_fd_pr__nfet_01v8"


def finger(name, drain, source, ad, as_, w=2.0, gate="g", length=0.15):
    return (f"{name} {drain} {gate} {source} vss {NFET} ad={ad} pd={2 * ad} as={as_} ps={2 * as_} "
            f"w={w} l={length}")


def fields(line):
    words = line.split()
    return words[:6], dict(item.split("=") for item in words[6:])


def test_fingers_merge_with_areas_on_their_own_nets():
    lines = [".subckt ki_core a b vss",
             finger("X1", "a", "b", 0.3, 0.5),
             finger("X2", "b", "a", 0.7, 0.2),
             finger("X3", "a", "b", 0.3, 0.5, length=1.0),
             "C1 a vss 1e-15",
             ".ends ki_core"]
    text, fingers, devices = pex.merge(lines)
    assert (fingers, devices) == (3, 2)
    nets, params = fields(text[1])
    assert nets == ["X1", "a", "g", "b", "vss", NFET]
    assert float(params["w"]) == pytest.approx(4.0) and params["nf"] == "2"
    assert float(params["ad"]) == pytest.approx(0.3 + 0.2)
    assert float(params["as"]) == pytest.approx(0.5 + 0.7)
    assert float(params["pd"]) == pytest.approx(1.0) and float(params["ps"]) == pytest.approx(2.4)
    assert fields(text[2])[1]["l"] == "1" and fields(text[2])[1]["nf"] == "1"
    assert text[3] == "C1 a vss 1e-15" and text[-1] == ".ends ki_core"


def test_a_shorted_dummy_keeps_its_area():
    text, _, _ = pex.merge([finger("X1", "a", "a", 0.4, 0.6), finger("X2", "a", "a", 0.4, 0.6)])
    params = fields(text[0])[1]
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(2.0)


def test_garbled_fingers_and_files_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        pex.merge([f"X1 a g b vss {NFET} ad=1 pd=1 w=2 l=0.15"])
    with pytest.raises(ValueError, match="unexpected"):
        pex.merge([f"X1 a g b vss {NFET} ad=1 pd=1 as=1 ps=1 w=2 l=0.15 mult=2"])
    source = tmp_path / "none.spice"
    source.write_text("* empty\n")
    with pytest.raises(SystemExit, match="no .subckt ki_core"):
        pex.main([str(source), str(tmp_path / "out.spice")])
    source.write_text(".subckt ki_core a b\nC1 a b 1e-15\n.ends\n")
    with pytest.raises(SystemExit, match="no transistor"):
        pex.main([str(source), str(tmp_path / "out.spice")])
