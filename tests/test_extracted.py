"""Gathering of extracted fingers."""

import pytest

from efpa import extracted

FLAT = """* cell, extracted by Magic
.subckt cell D G S B
X0 D G S B sg13_lv_nmos ad=1p as=1p w=10u l=0.13u
X1 D G S B sg13_lv_nmos ad=1p as=1p w=10u l=0.13u
X2 S G D B sg13_lv_nmos ad=1p as=1p w=10u l=0.13u
X3 D G S B sg13_lv_nmos ad=1p as=1p w=10u l=0.13u m=2
X4 D G S B sg13_lv_nmos ad=2p as=1p w=10u l=0.13u
X5 D S cap_cmim w=5u l=5u
Cw0 D S 1e-15
.ends cell
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_instance():
    merged = extracted.merge(FLAT)
    lines = devices(merged)
    print("\n" + "\n".join(lines))
    assert "X0 D G S B sg13_lv_nmos ad=1p as=1p l=0.13u w=10u m=4" in lines
    # the reversed finger and the one with other areas stay apart
    assert any(line.startswith("X2 S G D B") and line.endswith("m=1") for line in lines)
    assert any(line.startswith("X4 ") and "ad=2p" in line for line in lines)
    assert len([line for line in lines if "sg13_" in line]) == 3


def test_other_lines_are_kept():
    merged = extracted.merge(FLAT)
    assert "X5 D S cap_cmim w=5u l=5u" in merged
    assert "Cw0 D S 1e-15" in merged
    assert merged.strip().endswith(".ends cell")


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        extracted.merge(FLAT.replace("X1 D G S B sg13_lv_nmos ad=1p", "X1 D G sg13_lv_nmos ad=1p"))
    with pytest.raises(ValueError):
        extracted.merge(FLAT.replace("w=10u l=0.13u m=2", "w=10u l=0.13u m"))
    with pytest.raises(ValueError):
        extracted.merge(FLAT.replace(".ends cell\n", ""))
    with pytest.raises(ValueError):
        extracted.merge("* empty\n.subckt cell A\n.ends cell\n")
