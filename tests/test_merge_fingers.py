# ---------------------------------------------------------------------------
# test_merge_fingers.py   Finger merging of an extracted netlist
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
sys.path.insert(0, str(SCRIPT.parent))
import merge_fingers  # noqa: E402

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell A B OUT VDD VSS
X0 mid A VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 VSS A mid VSS sg13_lv_nmos ad=3p pd=7u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 mid A VSS VSS sg13_lv_nmos ad=1.5p pd=5u as=1.5p ps=5u
+ w=4u l=0.13u ng=2 pre_layout=0
X3 mid A VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 OUT B VDD VDD sg13_lv_pmos ad=2p pd=6u as=4p ps=10u w=3u l=0.13u pre_layout=0
X5 VDD B OUT VDD sg13_lv_pmos ad=2.5p pd=7u as=2p ps=6u w=3u l=0.13u pre_layout=0
X6 VDD VDD VDD VDD sg13_lv_pmos ad=2p pd=6u as=0 ps=0 w=3u l=0.13u pre_layout=0
X7 VSS B VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X8 OUT A cap_cmim l=5u w=5u
Cw0 A B 1.2e-15
Cw1 OUT VSS 3e-15
.ends cell
"""


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (words[1:5], params)
    return found


def sizes(params):
    return {key: merge_fingers.number(params[key]) for key in merge_fingers.SUMMED}


def run(tmp_path, text):
    source, target = tmp_path / "extracted.spice", tmp_path / "merged.spice"
    if text is not None:
        source.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return done, target


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------
def test_fingers_summed_both_ways():
    lines, total, merged, dummies = merge_fingers.merge(EXTRACTED.splitlines())
    found = devices(lines)
    assert (total, merged, dummies) == (8, 3, 2)

    # X1 runs from VSS to mid, so its ad/as and pd/ps swap
    nodes, params = found["X0"]
    assert nodes == ["mid", "A", "VSS", "VSS"]
    assert sizes(params) == pytest.approx({"w": 8e-6, "ad": 3e-12, "as": 6.5e-12, "pd": 12e-6, "ps": 18e-6})
    assert params["ng"] == "4" and params["l"] == "0.13u" and params["pre_layout"] == "0"

    nodes, params = found["X4"]
    assert nodes == ["OUT", "B", "VDD", "VDD"]
    assert sizes(params) == pytest.approx({"w": 6e-6, "ad": 4e-12, "as": 6.5e-12, "pd": 12e-6, "ps": 17e-6})
    assert params["ng"] == "2"


def test_other_length_kept_apart():
    lines, *_ = merge_fingers.merge(EXTRACTED.splitlines())
    assert "X3 mid A VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0" in lines


def test_dummies_dropped_capacitors_kept():
    lines, *_ = merge_fingers.merge(EXTRACTED.splitlines())
    assert not {"X1", "X2", "X5", "X6", "X7"} & set(devices(lines))
    for line in ("X8 OUT A cap_cmim l=5u w=5u", "Cw0 A B 1.2e-15", "Cw1 OUT VSS 3e-15",
                 ".subckt cell A B OUT VDD VSS", ".ends cell", "* cell, extracted by Magic"):
        assert line in lines


def test_no_multiplier(tmp_path):
    done, target = run(tmp_path, EXTRACTED)
    assert done.returncode == 0, done.stderr
    assert not [word for word in target.read_text().split() if word.lower().startswith("m=")]


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("text, says", [
    (None, "cannot read"),
    ("* empty\nX0 a b c d sg13_lv_nmos w=1u l=1u\n", "no .subckt"),
    (EXTRACTED.replace("X3 mid A VSS VSS", "X3 mid A VSS"), "terminals"),
    (EXTRACTED.replace("pd=7u as=0.5p", "pd=7u as"), "cannot parse"),
    (EXTRACTED.replace("w=3u l=0.13u pre_layout=0\nX5", "w={2*wf} l=0.13u pre_layout=0\nX5"), "cannot read w="),
    (EXTRACTED.replace(".ends cell\n", ""), "without .ends"),
])
def test_bad_input_fails(tmp_path, text, says):
    done, target = run(tmp_path, text)
    assert done.returncode != 0
    assert says in done.stderr and len(done.stderr.strip().splitlines()) == 1
    assert not target.exists()
