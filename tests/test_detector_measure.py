"""Detector decision point measurement"""

import pytest

from efpa.detector import comp_state, decision_point, trials

# COMP turns high between 78 and 82 mV
SWEEP = [(0.016, False), (0.048, False), (0.064, False), (0.078, False),
         (0.082, True), (0.096, True), (0.112, True)]


def test_known_point():
    print("sweep with COMP changing between 78 and 82 mV")
    assert decision_point(SWEEP) == pytest.approx(0.080, abs=1e-9)


def test_order_does_not_matter():
    print("same sweep reversed and interleaved like a bisection")
    assert decision_point(reversed(SWEEP)) == pytest.approx(0.080, abs=1e-9)
    assert decision_point([SWEEP[4], SWEEP[3], SWEEP[6], SWEEP[0]]) == pytest.approx(0.080, abs=1e-9)


def test_picks_the_closest_trials():
    print("highest low and lowest high win, in both orders")
    assert decision_point([(0.050, False), (0.070, False), (0.090, True), (0.130, True)]) == pytest.approx(0.080)
    assert decision_point([(0.130, True), (0.090, True), (0.070, False), (0.050, False)]) == pytest.approx(0.080)


def test_negative_point():
    print("a decision below zero keeps its sign")
    assert decision_point([(-0.050, False), (-0.030, True)]) == pytest.approx(-0.040)


def test_swapped_polarity_fails():
    print("COMP high below and low above the point is a broken detector")
    with pytest.raises(ValueError):
        decision_point([(0.05, True), (0.10, False)])


def test_no_change_fails():
    print("COMP that never changes has no decision point")
    with pytest.raises(ValueError):
        decision_point([(0.05, False), (0.10, False)])
    with pytest.raises(ValueError):
        decision_point([(0.05, True), (0.10, True)])


def test_garbled_trials_fail():
    print("empty, missing and non-numeric trials raise")
    for bad in ([], [(0.05,)], [(None, False), (0.1, True)], [(float("nan"), False), (0.1, True)],
                [("0.05", False), (0.1, True)], [(0.05, 0), (0.1, 1)]):
        with pytest.raises(ValueError):
            decision_point(bad)


def test_comp_levels():
    print("COMP near the rails decides, mid-rail and garbage raise")
    assert comp_state(1.15, 1.2) is True
    assert comp_state(1e-6, 1.2) is False
    for level in (0.6, float("nan"), None, "1.2"):
        with pytest.raises(ValueError):
            comp_state(level, 1.2)
    with pytest.raises(ValueError):
        comp_state(1.0, 0.0)


def test_trials_from_figures():
    print("figures become trials, a missing figure raises")
    figures = {"vdrain0": 0.0774, "comp0": 1e-7, "vdrain1": 0.1096, "comp1": 1.2}
    assert trials(figures, 2, 1.2) == [(0.0774, False), (0.1096, True)]
    with pytest.raises(ValueError):
        trials({"vdrain0": 0.0774}, 1, 1.2)
    with pytest.raises(ValueError):
        trials(figures, 3, 1.2)
