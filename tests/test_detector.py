"""ZVS detector decision point against a synthetic drain"""

import os
import resource
import tomllib

import pytest

from efpa import ngspice
from efpa.detector import RATIO, comp_state, decision_point, trials

CASES = ngspice.ROOT / "tests" / "cases"
VTH = 0.02
TRIALS = 5
# COMP near the decision point may resolve late, so its 1 ns check skips trials this close
NEAR = 0.008


def deck(case, corner, *lines):
    """Title of the case, the corner's models, then the given lines and the case body."""
    title, *body = (CASES / case).read_text().splitlines()
    includes = [f".include {ngspice.ROOT / 'spice' / 'efpa_detector.sp'}", f".include {CASES / 'detector_drive.inc'}"]
    return "\n".join([title, ngspice.header(corner), *lines, *includes, *body]) + "\n"


def corners():
    """The detector's corners: both ends of VDD_PA, or the crossings' corners when EFPA_CROSSINGS names their file."""
    crossings = os.environ.get("EFPA_CROSSINGS")
    if not crossings:
        table = ngspice.corners()
        return [(table["ss_hot"], 0.9), (table["ff_hot"], 1.0)]
    with open(crossings, "rb") as handle:
        return [(corner, corner["vdd"]) for corner in tomllib.load(handle)["corner"]]


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


@pytest.mark.parametrize("corner, vdd", corners(), ids=lambda value: value["name"] if isinstance(value, dict) else str(value))
def test_decision_point(corner, vdd, tmp_path):
    start = cpu()
    vdrv = corner["params"]["vdrv"]

    # find the switch turn-on instant and the sampler hold
    print(f"\n{corner['name']}, VDD_PA {vdd} V: timing run", flush=True)
    timing = ngspice.values(ngspice.run(deck("detector_timing.sp", corner), tmp_path / "timing", "timing"))
    for name in ("vt_lv", "ton", "hold_advance", "pre_fall"):
        assert name in timing, f"timing run did not measure {name}"
    print(f"  lv threshold {timing['vt_lv']:.3f} V, hold {timing['hold_advance'] * 1e12:.1f} ps before it, "
          f"PRE_P fall {timing['pre_fall'] * 1e12:.1f} ps", flush=True)
    assert timing["hold_advance"] > 0, "the sampler holds after the switch turns on"

    # bisect the turn-on voltage, one trial per strobe
    print(f"  bisection over {TRIALS} strobes", flush=True)
    lines = [f".param vdd={vdd}", f".param vth={VTH} ton={timing['ton']} vtlv={timing['vt_lv']}"]
    figures = ngspice.values(ngspice.run(deck("detector.sp", corner, *lines), tmp_path / "detector", "detector"))
    found = trials(figures, TRIALS, vdrv)
    for index, (drain, high) in enumerate(found):
        print(f"  trial {index}: drain {drain * 1e3:6.1f} mV at turn-on, COMP {'high' if high else 'low'}", flush=True)

    point = decision_point(found)
    expected = RATIO * VTH
    print(f"  decision point {point * 1e3:.1f} mV at the drain, expected {expected * 1e3:.1f} mV, "
          f"error {(point - expected) * 1e3:+.1f} mV; CPU {cpu() - start:.0f} s", flush=True)
    assert abs(point - expected) <= 0.040

    # COMP valid within 1 ns and held until the next trial
    for index, (drain, high) in enumerate(found):
        if abs(drain - point) > NEAR:
            assert comp_state(figures[f"late{index}"], vdrv) == high, f"COMP of trial {index} changed after 1 ns"
