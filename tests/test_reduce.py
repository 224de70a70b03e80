import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import reduce  # noqa: E402


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = dict(field.split("=") for field in fields[6:])
    return found


def test_fingers_merge_with_their_areas():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    result = reduce.merged(lines)
    found = devices(result)
    assert len(found) == 2
    three = found["X0"]
    assert float(three["w"]) == pytest.approx(15)
    # the reversed finger's drain area lands on the same net as the others'
    assert float(three["ad"]) == pytest.approx(4.5)
    assert float(three["as"]) == pytest.approx(2.25)
    assert float(three["pd"]) == pytest.approx(21)
    assert float(found["X3"]["w"]) == pytest.approx(2) and found["X3"]["l"] == "1"
    assert any(line.startswith("C0") for line in result)
    assert result[-1].startswith(".ends")


def test_suffixes():
    assert reduce.number("750m") == pytest.approx(0.75)
    assert reduce.number("2.31682k") == pytest.approx(2316.82)
    assert reduce.number("1meg") == pytest.approx(1e6)


def test_garbled_device_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt x a b\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=5\n.ends x\n")
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), str(bad), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_empty_netlist_fails(tmp_path):
    empty = CASES / "empty.txt"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), str(empty), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
