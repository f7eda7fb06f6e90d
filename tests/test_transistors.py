# ---------------------------------------------------------------------------
# test_transistors.py   Known-answer tests of the transistor count
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import transistors  # noqa: E402

CELLS = """\
.subckt kit_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends
"""

LEAF = """\
.subckt leaf A B VDD VSS
* a comment line
XM1  A  B  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ; trailing comment
XM2  A  B  VDD  VDD
+    sg13_lv_pmos  w=2u  l=0.13u
XC1  A  VSS  cap_cmim  w=10u  l=10u
XI1  B  A  VDD  VSS  kit_inv
.ends leaf
"""

TOP = """\
.include leaf.sp
.subckt top A B VDD VSS
XL1  A  B  VDD  VSS  leaf
XL2  B  A  VDD  VSS  leaf
XI   A  B  VDD  VSS  kit_inv
XM   A  B  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u
XR   A  B  VSS  rsil  w=0.5u  l=10u
.ends top
"""


def write(folder, top=TOP, leaf=LEAF):
    (folder / "cells.sp").write_text(CELLS)
    (folder / "leaf.sp").write_text(leaf)
    (folder / "top.sp").write_text(top)


def run(folder, top="top"):
    return subprocess.run([sys.executable, str(Path(transistors.__file__)), str(folder / "top.sp"),
                           "--top", top, "--cells", str(folder / "cells.sp")], capture_output=True, text=True)


def test_known_count(tmp_path):
    write(tmp_path)
    library = transistors.subcircuits([tmp_path / "cells.sp", tmp_path / "top.sp"])
    rows, total = transistors.breakdown("top", library)
    # a leaf is two devices and an inverter; the top adds an inverter and one device
    assert dict((row[0], row[2]) for row in rows) == {"XL1": 4, "XL2": 4, "XI": 2, "-": 1}
    assert total == 11


def test_printed_total(tmp_path):
    write(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].split() == ["total", "11"]


def test_undefined_subcircuit_fails(tmp_path):
    write(tmp_path, leaf=LEAF.replace("kit_inv", "kit_nand"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "kit_nand" in result.stderr


def test_missing_include_fails(tmp_path):
    write(tmp_path, top=TOP.replace("leaf.sp", "absent.sp"))
    assert run(tmp_path).returncode != 0


def test_unknown_top_fails(tmp_path):
    write(tmp_path)
    assert run(tmp_path, top="nothing").returncode != 0


def test_instance_without_model_fails():
    with pytest.raises(transistors.NetlistError):
        transistors.target(["XBAD", "w=1u"])
