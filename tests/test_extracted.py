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


MERGED = """* cell, gathered
.subckt cell DRAIN_P GATE_P VSS
X0 mid_p GATE_P VSS VSS sg13_lv_nmos l=0.13u w=2u m=10
X1 VSS GATE_P mid_p VSS sg13_lv_nmos l=0.13u w=2u m=10
X2 DRAIN_P VCAS mid_p VSS sg13_hv_nmos l=0.45u w=10u m=99
X3 VSS VCAS cap_cmim l=90u w=13.6u
Cw0 DRAIN_P mid_p 1e-15
.ends cell
"""
COUNTED = """DRAIN_P sg13_hv_nmos DRAIN_P 0.02 drain_p
mid_p sg13_hv_nmos DRAIN_P 0.07 mid_p
VSS sg13_lv_nmos GATE_P 0.04 vss_p
GATE_P sg13_lv_nmos GATE_P 0.6 gate_p
"""


def test_counted_parts_sit_between_pin_and_devices():
    result = extracted.add_resistors(MERGED, COUNTED)
    print("\n" + result)
    lines = result.splitlines()
    assert "X0 mid_p counted_gate_p counted_vss_p VSS sg13_lv_nmos l=0.13u w=2u m=10" in lines
    assert "X1 counted_vss_p counted_gate_p mid_p VSS sg13_lv_nmos l=0.13u w=2u m=10" in lines
    assert "X2 counted_drain_p VCAS counted_mid_p VSS sg13_hv_nmos l=0.45u w=10u m=99" in lines
    # the capacitor, the wiring and the bulk stay where they were
    assert "X3 VSS VCAS cap_cmim l=90u w=13.6u" in lines
    assert "Cw0 DRAIN_P mid_p 1e-15" in lines
    assert "Rcount_drain_p DRAIN_P counted_drain_p 0.02" in lines
    assert "Rcount_mid_p mid_p counted_mid_p 0.07" in lines
    assert "Rcount_gate_p GATE_P counted_gate_p 0.6" in lines
    index = lines.index("Rcount_vss_p VSS counted_vss_p 0.04")
    assert "counted metal and via resistance from efpa/power_path.py" in lines[index - 1]
    assert lines[-1] == ".ends cell"


def test_counted_parts_that_do_not_fit_fail():
    with pytest.raises(ValueError):
        extracted.add_resistors(MERGED, "DRAIN_N sg13_hv_nmos DRAIN_N 0.02 drain_n\n")
    with pytest.raises(ValueError):
        extracted.add_resistors(MERGED, "DRAIN_P sg13_hv_nmos DRAIN_P\n")
    with pytest.raises(ValueError):
        extracted.add_resistors(MERGED, "DRAIN_P sg13_hv_nmos DRAIN_P -0.1 drain_p\n")
    with pytest.raises(ValueError):
        extracted.add_resistors(MERGED, "\n")
    with pytest.raises(ValueError):
        extracted.add_resistors(MERGED.replace(".ends cell\n", ""), COUNTED)
