import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import gradient  # noqa: E402

UNIT = "sg13_lv_nmos w=0.5u l=0.16m pre_layout=0"
CASCODE = "sg13_lv_nmos w=0.5u l=10u pre_layout=0"

# SMALL ARRAY
# Bit 0, one reference row and the half unit, with drain and source of some devices swapped as the
# extraction can write them, and a dummy tied to VSS.
NETLIST = [
    "* extracted",
    ".subckt dac_array NBIAS NCAS Y0 Y1 Y2 Y3 Y4 Y5 Y6 YH REFD VSS",
    f"X0 net_1_0 NBIAS VSS VSS {UNIT}",
    f"X1 Y0 NCAS net_1_0 VSS {CASCODE}",
    f"X2 VSS NBIAS net_2_0 VSS {UNIT}",
    f"X3 net_2_0 NCAS REFD VSS {CASCODE}",
    f"X4 xhm NBIAS xh VSS {UNIT}",
    f"X5 xhm NBIAS VSS VSS {UNIT}",
    f"X6 YH NCAS xh VSS {CASCODE}",
    f"X7 VSS VSS VSS VSS {UNIT}",
    "C0 NBIAS VSS 1f",
    ".ends dac_array",
]


def test_rows_by_content():
    groups = gradient.array_rows(NETLIST)
    assert groups == {"0": [[2, 3]], "ref": [[4, 5]], "ht": [[6, 8]], "hb": [[7]]}


def test_cascode_without_unit_fails():
    lines = [line for line in NETLIST if not line.startswith("X0 ")]
    with pytest.raises(gradient.GradientError):
        gradient.array_rows(lines)


def test_gradients_span_one_kelvin():
    groups = gradient.array_rows(NETLIST)
    rows = {"0": [2.0], "ref": [0.0], "hb": [3.0], "ht": [1.0]}
    linear = gradient.warmed(NETLIST, groups, rows, gradient.GRADIENTS["linear"])
    assert linear[7].endswith("trise=-0.500000")
    assert linear[4].endswith("trise=0.500000") and linear[5].endswith("trise=0.500000")
    bow = gradient.warmed(NETLIST, groups, rows, gradient.GRADIENTS["bow"])
    assert bow[7].endswith("trise=0.000000") and bow[4].endswith("trise=0.000000")
    assert bow[2].endswith("trise=0.888889")


def test_row_count_must_match_table():
    groups = gradient.array_rows(NETLIST)
    rows = {"0": [2.0, 2.5], "ref": [0.0], "hb": [3.0], "ht": [1.0]}
    with pytest.raises(gradient.GradientError):
        gradient.warmed(NETLIST, groups, rows, gradient.GRADIENTS["bow"])


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "dac_array.rows"
    table.write_text("6 1.5\nref\n")
    with pytest.raises(gradient.GradientError):
        gradient.read_rows(str(table))
