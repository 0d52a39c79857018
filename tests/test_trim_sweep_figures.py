"""Figures of the trim sweep."""

import pytest

from efpa import trim_sweep


def test_decision_changes_counts_flips():
    assert trim_sweep.decision_changes([0] * 8 + [1] * 8) == 1
    assert trim_sweep.decision_changes([1] * 16) == 0
    assert trim_sweep.decision_changes([0, 1, 0, 1]) == 3


def test_decision_changes_rejects_bad_input():
    for bad in ([], [1], [0, 2], [0, None]):
        with pytest.raises(ValueError):
            trim_sweep.decision_changes(bad)


def test_best_code_takes_smallest_magnitude_in_either_order():
    turn_on = [-0.30, -0.12, 0.05, 0.20]
    assert trim_sweep.best_code(turn_on) == 2
    assert trim_sweep.best_code(list(reversed(turn_on))) == 1
    # a negative turn-on voltage counts by its magnitude
    assert trim_sweep.best_code([0.4, -0.02, 0.03]) == 1
    assert trim_sweep.best_code([0.4, 0.03, -0.02]) == 2


def test_code_error():
    turn_on = [0.5 - 0.1 * code for code in range(16)]
    assert trim_sweep.best_code(turn_on) == 5
    assert trim_sweep.code_error(5, turn_on) == 0
    assert trim_sweep.code_error(7, turn_on) == 2
    assert trim_sweep.code_error(3, turn_on) == 2
    with pytest.raises(ValueError):
        trim_sweep.code_error(16, turn_on)
    with pytest.raises(ValueError):
        trim_sweep.best_code([])


def test_figures_from_values():
    values = {f"von_p{code}": 0.1 * code - 0.55 for code in range(16)}
    values |= {f"von_n{code}": 0.1 * code - 0.5 for code in range(16)}
    values |= {f"comp{code}": 1.2 if code >= 6 else 0.0 for code in range(16)}
    values |= {"code0_v": 1.2, "code1_v": 0.0, "code2_v": 1.2, "code3_v": 0.0, "done_v": 1.2}
    result = trim_sweep.figures(values, 1.2)
    # P side: -0.55 + 0.1 code, N side: -0.5 + 0.1 code; the larger magnitude counts
    assert result["best_code"] == 5
    assert result["searched_code"] == 5
    assert result["code_error"] == 0
    assert result["decision_changes"] == 1


def test_figures_reject_missing_values_and_unfinished_search():
    with pytest.raises(ValueError):
        trim_sweep.figures({}, 1.2)
    values = {f"von_p{code}": 0.0 for code in range(16)} | {f"von_n{code}": 0.0 for code in range(16)}
    values |= {f"comp{code}": 0.0 for code in range(16)} | {f"code{bit}_v": 0.0 for bit in range(4)}
    values["done_v"] = 0.0
    with pytest.raises(ValueError):
        trim_sweep.figures(values, 1.2)


def test_parts_cover_every_code_once():
    codes = [code for part in trim_sweep.parts() for code in part]
    assert sorted(codes) == list(range(16))
    assert len(trim_sweep.parts()) == trim_sweep.PARTS


def test_code_inputs_start_at_the_first_code_and_step_between_edges():
    lines = trim_sweep._code_inputs([5, 6, 7, 8])
    # code 5 is 0101: bits 0 and 2 start high, bit 3 starts low and rises for code 8
    assert "pwl(0.0000n {vdrv}" in lines[0]
    assert "pwl(0.0000n 0" in lines[2 * 3]
    rise = trim_sweep.sweep_edge(3) - trim_sweep.CODE_NS / 2
    assert f"{rise + 0.05:.4f}n {{vdrv}}" in lines[2 * 3]
