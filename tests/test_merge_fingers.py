# ----------------------------------------------------------------------------
# test_merge_fingers.py  Folding of extracted fingers
# ----------------------------------------------------------------------------
import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_fold_by_nets_and_sizes(cases):
    merged = instances(merge_fingers.merge((cases / "fingers.spice").read_text()))
    assert sorted(merged) == ["X0", "X1", "X4", "X5", "X6"]
    assert merged["X0"].endswith("w=2 l=0.18 m=2 mult=2")
    assert merged["X1"].startswith("X1 VSS g D VSS") and merged["X1"].endswith("m=2 mult=2")
    assert "m=" not in merged["X4"] and "m=" not in merged["X5"]
    assert merged["X6"] == "X6 G g VSS sky130_fd_pr__res_high_po_1p41 l=2.05"


def test_capacitors_and_ports_are_kept(cases):
    text = merge_fingers.merge((cases / "fingers.spice").read_text())
    assert ".subckt cell D G ICOPY VSS" in text
    assert "Cw0 D VSS 1.76e-14" in text
    total = sum(int(line.split("m=")[1].split()[0]) if "m=" in line else 1
                for line in text.splitlines() if "nfet" in line and line.split()[1:3] != ["VSS", "VSS"])
    assert total == 5


@pytest.mark.parametrize("text", [
    "",
    "X0 D g VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18\n",
    ".subckt c D VSS\nX0 D g VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18\n.ends\n",
    ".subckt c D VSS\nX0 D g VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 m=2\n.ends\n",
    "+ w=2\n.subckt c D VSS\n.ends\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)
