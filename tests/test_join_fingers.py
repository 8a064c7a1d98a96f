"""Fingers of the VCO's extraction joined"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import join_fingers  # noqa: E402

EXTRACTED = """* vco, extracted by Magic
.subckt vco A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.6 ps=6 w=1 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
X4 A B VSS sky130_fd_pr__res_high_po_0p69 l=6.99
C0 A B 1.5e-15
.ends
"""


def test_fingers_become_one_multiplied_finger_with_their_diffusion_on_its_ends():
    text, fingers, devices = join_fingers.join(EXTRACTED)
    assert (fingers, devices) == (4, 2)
    assert text.splitlines()[0].startswith("* generated")
    joined = [line for line in text.splitlines() if line.startswith("X0 ")][0]
    # the finger's own width stays; X1 is drawn the other way round, so its drain's area
    # belongs to X0's source; areas and perimeters are a finger's mean
    assert "w=1 l=0.15 " in joined and joined.endswith(" m=3 mult=3")
    assert "ad=0.333333 " in joined and "as=0.366667 " in joined
    assert "pd=3.33333 " in joined and "ps=3.66667" in joined


def test_other_widths_resistors_and_capacitors_stay_apart():
    text, _, _ = join_fingers.join(EXTRACTED)
    assert [line.split()[0] for line in text.splitlines() if line[:1] in "XC"] == ["X0", "X3", "X4", "C0"]
    assert "X3 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.1 as=0.1 pd=1 ps=1\n" in text


def test_an_unknown_parameter_fails():
    with pytest.raises(ValueError, match="X0"):
        join_fingers.join(EXTRACTED.replace("w=1 l=0.15\nX1", "w=1 l=0.15 mult=2\nX1"))


def test_text_without_a_subcircuit_fails():
    with pytest.raises(ValueError):
        join_fingers.join("* nothing\n")
