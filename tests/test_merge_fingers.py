import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FINGERS = """* cell, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=10 l=2
X1 s g d vss sky130_fd_pr__pfet_01v8_lvt ad=1.03324k pd=2.1 as=0.3 ps=2.2 w=10 l=2
C0 d vss 1.5f
.ends
"""


def test_fingers_merge_with_scaled_numbers():
    merged = merge_fingers.merge(FINGERS)
    line = next(line for line in merged.splitlines() if line.startswith("xm0"))
    assert "w=20 l=2 nf=2" in line
    # the second finger is flipped, so its source side adds to the drain's
    assert "ad=0.88 " in line and "as=1033.82 " in line
    assert "C0 d vss 1.5f" in merged


DUMMIES = """* cell with dummies, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.5
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.5
X2 d vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.5
.ends
"""


def test_shorted_dummy_is_left_out_and_a_dummy_on_a_signal_net_kept():
    merged = merge_fingers.merge(DUMMIES)
    devices = [line for line in merged.splitlines() if line.startswith("xm")]
    assert len(devices) == 2
    assert not any(line.split()[1:5] == ["vss"] * 4 for line in devices)
    # the dummy whose drain sits on d loads d with its junction, so it stays
    assert any(line.split()[1:5] == ["d", "vss", "vss", "vss"] for line in devices)


def test_cell_of_shorted_dummies_alone_is_refused():
    only = DUMMIES.replace("X0 d g s vss", "X0 vss vss vss vss").replace("X2 d vss", "X2 vss vss")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(only)


RESISTORS = """* cell, extracted by Magic
.subckt cell a vss
X0 a a_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5
X1 a_1 vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
Cw0 a vss 6.4e-16
.ends cell
"""


def test_cell_of_passives_alone_is_kept_whole():
    merged = merge_fingers.merge(RESISTORS)
    assert merged.splitlines()[1:] == RESISTORS.splitlines()


@pytest.mark.parametrize("text", ["1.2.3", "k", "1x", ""])
def test_bad_number_is_refused(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.number(text, "X0: w")


@pytest.mark.parametrize("text, value", [("2", 2.0), ("1.5k", 1500.0), ("3meg", 3e6), ("4u", 4e-6), ("-1e-3", -1e-3)])
def test_numbers_read(text, value):
    assert merge_fingers.number(text, "X0: w") == pytest.approx(value)
