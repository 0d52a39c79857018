"""Drain waveform model: class-E and E/F figures, edges and the charge wrapper."""

import math

import numpy as np
import pytest

from efpa import model

F0 = 2.4e9
OMEGA = 2 * math.pi * F0
VDD = 1.2
RON = 2.0
COUT = 0.7e-12
R_LOAD = 0.1836 / (OMEGA * COUT)   # class-E load for COUT at F0


def tuned(name):
    """The switching point of one tuning shape, printed as it is found."""
    found = model.tune(model.SHAPES[name])
    print(f"\n{name}: x {found.x:.4f}, c {found.c:.4f}, "
          + ", ".join(f"{key} {value:.4f}" for key, value in found.merit.items()))
    return found


@pytest.fixture(scope="module")
def class_e():
    return tuned("class E")


@pytest.fixture(scope="module")
def ef23():
    return tuned("E/F2,3")


def class_e_network(x=1.1525):
    return [R_LOAD * (1 + 1j * x)]


def step_charge(step=0.3e-12):
    """Q = COUT·V plus a charge step spread over 0.4 to 0.6 V."""
    volts = np.array([0.0, 0.4, 0.6, 6.0])
    return volts, COUT * volts + step * np.clip((volts - 0.4) / 0.2, 0, 1)


# Class E

def test_class_e_tuning(class_e):
    # Class-E design values
    assert class_e.x == pytest.approx(1.1525, rel=1e-3)
    assert class_e.c == pytest.approx(0.1836, rel=1e-3)


def test_class_e_waveform(class_e):
    found = class_e.solution
    print(f"class E: V_pk {found.v_peak:.4f}, I_pk/I_DC {found.switch_peak / found.i_dc:.4f}, "
          f"P_out {found.p_harmonic.sum():.4f}")
    assert found.v_peak == pytest.approx(3.562, rel=2e-3)
    assert found.switch_peak / found.i_dc == pytest.approx(2.862, rel=2e-3)
    assert found.p_harmonic.sum() == pytest.approx(0.5768, rel=2e-3)
    assert abs(found.v_on) < 1e-9 and abs(found.slope_on) < 1e-8


def test_class_e_figures_of_merit(class_e):
    # Kee et al., "The Class-E/F Family of ZVS Switching Amplifiers", Tables II and III, row E
    figures = class_e.merit
    assert figures["F_V"] == pytest.approx(3.56, abs=0.01)
    assert figures["F_I"] == pytest.approx(1.54, abs=0.01)
    assert figures["F_C"] == pytest.approx(3.14, abs=0.01)
    assert (figures["F_V"] * figures["F_I"]) ** 2 == pytest.approx(30.03, abs=0.02)
    assert 2 * figures["F_V"] * figures["F_I"] == pytest.approx(10.96, abs=0.02)
    assert figures["F_I"] ** 2 * figures["F_C"] == pytest.approx(7.44, abs=0.02)
    # Table III prints 4.03, but 3.562²/π is 4.039, so the check allows the next digit
    assert figures["F_V"] ** 2 / figures["F_C"] == pytest.approx(4.03, abs=0.015)
    # Kee, thesis, Table 6.3
    assert figures["F_PI"] == pytest.approx(2.86, abs=0.01)


# Class E/F2,3

def test_ef23_figures_of_merit(ef23):
    # Kee et al., "The Class-E/F Family of ZVS Switching Amplifiers", Table II, row E/F2,3
    figures = ef23.merit
    assert figures["F_V"] == pytest.approx(3.13, abs=0.01)
    assert figures["F_I"] == pytest.approx(1.47, abs=0.01)
    assert figures["F_C"] == pytest.approx(2.31, abs=0.01)
    # Kee, thesis, Table 6.3
    assert figures["F_PI"] == pytest.approx(2.67, abs=0.01)


def test_ef23_loss_factors(ef23):
    # Kee et al., "The Class-E/F Family of ZVS Switching Amplifiers", Table III, row E/F2,3
    figures = ef23.merit
    assert (figures["F_V"] * figures["F_I"]) ** 2 == pytest.approx(21.25, abs=0.02)
    assert 2 * figures["F_V"] * figures["F_I"] == pytest.approx(9.22, abs=0.02)
    assert figures["F_I"] ** 2 * figures["F_C"] == pytest.approx(5.02, abs=0.02)
    assert figures["F_V"] ** 2 / figures["F_C"] == pytest.approx(4.24, abs=0.02)


@pytest.mark.parametrize("name, shape, table", [
    ("E/F2", ("open",), (3.67, 1.48, 1.13)),
    ("E/F3", ("shunt", "short"), (3.14, 1.52, 3.14)),
    ("E/F2,4", ("open", "shunt", "open"), (3.43, 1.46, 0.97)),
    ("E/F2,3,4", ("open", "short", "open"), (3.08, 1.45, 1.18)),
    ("E/F3,5", ("shunt", "short", "shunt", "short"), (3.20, 1.51, 3.14)),
    ("E/F2,3,4,5", ("open", "short", "open", "short"), (3.20, 1.45, 2.11)),
])
def test_other_tunings(name, shape, table):
    # Kee et al., "The Class-E/F Family of ZVS Switching Amplifiers", Table II. Table III
    # prints 22.39 for F_V²·F_I² of E/F3,5, which these three figures put at 23.1 to 23.6
    # (the model finds 23.39), so that entry is not used.
    figures = model.tune(shape).merit
    print(f"\n{name}: F_V {figures['F_V']:.4f}, F_I {figures['F_I']:.4f}, F_C {figures['F_C']:.4f}")
    assert (figures["F_V"], figures["F_I"], figures["F_C"]) == pytest.approx(table, abs=0.01)


def test_figures_hold_for_smaller_ron_and_more_samples(ef23):
    smaller = model.tune(model.SHAPES["E/F2,3"], ron_ratio=1e-5).merit
    finer = model.tune(model.SHAPES["E/F2,3"], samples=2 * model.SAMPLES).merit
    print(f"\nE/F2,3 at Ron 1e-5 R: {smaller}")
    for key, value in ef23.merit.items():
        assert smaller[key] == pytest.approx(value, rel=1e-3), key
        assert finer[key] == pytest.approx(value, rel=1e-5), key


# Closed form against its own balance and a known answer

def test_switch_always_on_is_a_divider():
    found = model.solve([50.0, 10j], RON, COUT, VDD, F0, duty=1.0, r_dc=3.0)
    assert found.i_dc == pytest.approx(VDD / (RON + 3.0), rel=1e-12)
    assert found.v_dc == pytest.approx(VDD * RON / (RON + 3.0), rel=1e-12)
    assert np.abs(found.v_harmonic[1:]).max() < 1e-12


def test_conduction_matches_the_sampled_loss():
    found = model.solve(class_e_network(), RON, COUT, VDD, F0)
    sampled = np.mean(found.i_switch * found.v)
    assert found.p_conduction == pytest.approx(sampled, rel=1e-3)
    assert found.p_dc == pytest.approx(found.p_harmonic.sum() + found.p_conduction, rel=1e-12)


def test_short_and_open_are_exact():
    found = model.solve([R_LOAD * (1 + 1.1525j), 0.0, math.inf], RON, COUT, VDD, F0)
    assert found.v_harmonic[2] == 0 or abs(found.v_harmonic[2]) < 1e-12 * VDD
    assert abs(found.i_harmonic[3]) < 1e-15


def test_hard_switching_loses_half_cv_squared():
    # Kee, thesis, equation (4.10): the discharge adds ½·C·V_on²·f0 to the conduction loss
    soft = model.solve(class_e_network(), 1e-3, COUT, VDD, F0)
    hard = model.solve(class_e_network(-1.1525), 1e-3, COUT, VDD, F0)
    discharge = 0.5 * COUT * hard.v_on ** 2 * F0
    print(f"\nhard: V_on {hard.v_on:.3f} V, P_cond {hard.p_conduction * 1e3:.2f} mW, "
          f"1/2 C V^2 f {discharge * 1e3:.2f} mW")
    assert abs(soft.v_on) < 0.02 * VDD
    assert hard.v_on > 1.0 * VDD
    assert hard.p_conduction == pytest.approx(discharge, rel=0.01)


def test_peak_current_picks_turn_on_or_turn_off(class_e):
    # At class E the peak is at turn-off; hard-switched it is the discharge at turn-on
    soft = class_e.solution
    hard = model.solve(model.shape_impedances((), 0.3, class_e.c), 1e-4, class_e.c / (2 * math.pi), 1.0, 1.0)
    turn_off = soft.i_switch[soft.t < 0.5].max()
    assert soft.switch_peak == pytest.approx(turn_off, rel=1e-3)
    assert soft.switch_peak > 1e3 * abs(soft.v_on) / 1e-4
    assert hard.switch_peak == pytest.approx(hard.v_on / 1e-4, rel=1e-12)
    assert hard.switch_peak > 1e3 * hard.i_dc


def test_on_interval_follows_the_duty():
    turn_on = {}
    for duty in (0.3, 0.7):
        found = model.solve(class_e_network(), 0.2, COUT, VDD, F0, duty=duty)
        off = found.t * F0 >= duty
        settled = ~off & (found.t * F0 > 0.05)
        assert (found.i_switch[off] == 0).all()
        assert np.abs(found.v[settled]).max() < 0.1 * VDD < VDD < found.v[off].max()
        turn_on[duty] = found.v_on
    print(f"\nV_on {turn_on[0.3]:.3f} V at D = 0.3, {turn_on[0.7]:.3f} V at D = 0.7")
    assert abs(turn_on[0.3] - turn_on[0.7]) > 0.1 * VDD


def test_mapping_equals_sequence_with_missing_harmonics_open():
    listed = model.solve([R_LOAD * (1 + 1.1525j), math.inf, 0.0], RON, COUT, VDD, F0)
    mapped = model.solve({1: R_LOAD * (1 + 1.1525j), 3: 0.0}, RON, COUT, VDD, F0)
    assert mapped.i_dc == pytest.approx(listed.i_dc, rel=1e-12)
    assert mapped.v_on == pytest.approx(listed.v_on, rel=1e-9)
    with pytest.raises(ValueError, match="integers from 1"):
        model.solve({0: 50.0}, RON, COUT, VDD, F0)


# Bad inputs

@pytest.mark.parametrize("change, message", [
    ({"impedances": []}, "no harmonics"),
    ({"impedances": {}}, "no harmonics"),
    ({"impedances": [-1 + 1j]}, "passive"),
    ({"impedances": [complex("nan")]}, "not a number"),
    ({"ron": 0.0}, "Ron"),
    ({"ron": -1.0}, "Ron"),
    ({"cout": -1e-12}, "Cout"),
    ({"cout": 0.0}, "Cout"),
    ({"f0": 0.0}, "f0"),
    ({"f0": -1.0}, "f0"),
    ({"duty": 0.0}, "duty"),
    ({"duty": 1.5}, "duty"),
    ({"r_dc": -1.0}, "r_dc"),
    ({"samples": 16}, "samples"),
])
def test_bad_inputs_fail(change, message):
    arguments = {"impedances": class_e_network(), "ron": RON, "cout": COUT, "vdd": VDD, "f0": F0}
    arguments.update(change)
    with pytest.raises(ValueError, match=message):
        model.solve(**arguments)


def test_bad_shape_fails():
    with pytest.raises(ValueError, match="open, short or shunt"):
        model.shape_impedances(("open", "closed"), 1.0, 0.2)


# Design-level wrapper

def test_linear_charge_equals_the_plain_solve():
    volts = np.linspace(0, 6, 13)
    point = model.amplifier(RON, volts, COUT * volts, class_e_network(0.3), VDD, F0)
    plain = model.solve(class_e_network(0.3), RON, COUT, VDD, F0)
    assert point.c_avg == pytest.approx(COUT, rel=1e-12)
    assert abs(point.losses["stack"]) < 1e-9 * point.p_dc
    assert point.p_dc == pytest.approx(plain.p_dc, rel=1e-12)
    assert point.v_on == pytest.approx(plain.v_on, rel=1e-12)


def test_low_voltage_charge_costs_efficiency():
    network = class_e_network(0.3)
    linear_volts = np.linspace(0, 6, 13)
    linear = model.amplifier(RON, linear_volts, COUT * linear_volts, network, VDD, F0, shares=[0.8])
    volts, charge = step_charge()
    stepped = model.amplifier(RON, volts, charge, network, VDD, F0, shares=[0.8])
    print(f"\nhard-switched: V_on {stepped.v_on:.3f} V, efficiency {linear.efficiency:.3f} "
          f"linear, {stepped.efficiency:.3f} with the step")

    # The step lies below V_on, so C_avg and the solve are unchanged and E_left gains 0.5 V·ΔQ
    assert stepped.v_on > 0.6
    assert stepped.c_avg == pytest.approx(COUT, rel=1e-9)
    assert stepped.e_left == pytest.approx(0.5 * COUT * stepped.v_on ** 2 + 0.5 * 0.3e-12, rel=1e-9)
    assert stepped.losses["stack"] == pytest.approx(F0 * 0.5 * 0.3e-12, rel=1e-9)
    assert stepped.efficiency < linear.efficiency
    assert stepped.efficiency == pytest.approx(linear.p_out / (linear.p_dc + F0 * 0.5 * 0.3e-12), rel=1e-9)
    assert stepped.p_dc == pytest.approx(stepped.p_out + sum(stepped.losses.values()), rel=1e-9)
    assert stepped.p_out == pytest.approx(0.8 * stepped.solution.p_harmonic[0], rel=1e-12)


def test_zvs_point_averages_over_the_whole_swing(class_e):
    # Build a stepped Q(V) whose average from 0 to V_pk is COUT, so the tuned point stays ZVS
    resistance = class_e.c / (OMEGA * COUT)
    network = [resistance * (1 + 1j * class_e.x)]
    plain = model.solve(network, 1e-4 * resistance, COUT, VDD, F0)
    step = 0.3e-12
    volts = np.array([0.0, 0.4, 0.6, 6.0])
    charge = (COUT - step / plain.v_peak) * volts + step * np.clip((volts - 0.4) / 0.2, 0, 1)
    point = model.amplifier(1e-4 * resistance, volts, charge, network, VDD, F0)
    print(f"\nZVS: V_on {point.v_on * 1e3:.3f} mV, C_avg {point.c_avg * 1e12:.4f} pF")
    assert abs(point.v_on) < 1e-3
    assert point.c_avg == pytest.approx(COUT, rel=1e-3)
    assert abs(point.losses["stack"]) < 1e-6 * point.p_dc


def test_average_capacitance_picks_the_swing():
    volts, charge = step_charge()
    whole = np.interp(3.0, volts, charge) / 3.0
    assert model.average_capacitance(volts, charge, 0.5e-3, 3.0) == pytest.approx(whole, rel=1e-12)
    assert model.average_capacitance(volts, charge, 1.0, 3.0) == pytest.approx(COUT, rel=1e-12)
    # A drain that peaks at turn-on falls back to the rising swing from 0
    assert model.average_capacitance(volts, charge, 3.0, 3.0) == pytest.approx(whole, rel=1e-12)


def test_rising_capacitance_settles():
    volts = np.linspace(0, 6, 61)
    charge = 0.5e-12 * volts + 0.05e-12 * volts ** 2
    point = model.amplifier(RON, volts, charge, class_e_network(0.5), VDD, F0)
    v_on = point.v_on if point.v_on >= 1e-3 else 0.0
    expected = (np.interp(point.v_peak, volts, charge) - np.interp(v_on, volts, charge)) / (point.v_peak - v_on)
    assert point.c_avg == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError, match="did not settle"):
        model.amplifier(RON, volts, charge, class_e_network(0.5), VDD, F0, iterations=1)


@pytest.mark.parametrize("volts, charge, message", [
    ([0.0, 2.0, 1.0], [0.0, 1e-12, 2e-12], "ascending"),
    ([0.0], [0.0], "at least 2"),
    ([0.5, 6.0], [0.0, 1e-12], "0 V"),
    ([0.0, 1.0, 6.0], [0.0, 2e-12, 1e-12], "negative capacitance"),
    ([0.0, 1.0], [0.0, 1e-12], "ends at"),
    ([0.0, 1.0, 6.0], [0.0, 1e-12], "one length"),
])
def test_bad_charge_table_fails(volts, charge, message):
    with pytest.raises(ValueError, match=message):
        model.amplifier(RON, volts, charge, class_e_network(), VDD, F0)


def test_bad_share_fails():
    volts = np.linspace(0, 6, 13)
    with pytest.raises(ValueError, match="shares"):
        model.amplifier(RON, volts, COUT * volts, class_e_network(), VDD, F0, shares=[1.2])
