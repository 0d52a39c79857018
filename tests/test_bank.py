"""Trim bank: on and off capacitance of each unit, and the plate settling measurement."""

import math

import numpy as np
import pytest

from efpa import bank


@pytest.fixture(scope="module", params=["tt", "ss_hot", "ff_hot"])
def steps(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"bank_{request.param}")
    found = {code: bank.measure(request.param, code, folder / str(code)) for code in (0, 1, 2, 4, 8, 15)}
    print(f"\nbank {request.param}: " + ", ".join(f"code {code} {c * 1e15:.1f} fF Q {q:.1f}" for code, (c, q) in found.items()))
    return request.param, found


def test_units_are_binary(steps):
    corner, found = steps
    lsb = found[1][0] - found[0][0]
    assert 20e-15 < lsb < 45e-15, (corner, lsb)
    for bit in (1, 2, 3):
        step = found[1 << bit][0] - found[0][0]
        assert abs(step / lsb - (1 << bit)) <= 0.1 * (1 << bit), (corner, bit, step, lsb)


def test_off_units_keep_under_a_quarter(steps):
    corner, found = steps
    # Code 0 holds every unit off: 15 units of about 38 fF each
    assert found[0][0] < 0.25 * 15 * 38e-15 + 40e-15, (corner, found[0][0])


def test_on_units_keep_their_q(steps):
    corner, found = steps
    # Code 15 holds every plate at VSS, so only the switches lose
    assert found[15][1] >= 8, (corner, found[15])


def test_off_units_load_the_drain_lightly(steps):
    corner, found = steps
    # Code 0 loses only in the bias resistors. At 900 ohm a 0.95 V fundamental loses 0.5 mW a side.
    capacitance, quality = found[0]
    assert quality / (2 * math.pi * bank.F0 * capacitance) >= 900, (corner, found[0])


def test_admittance_reads_a_known_current():
    y = bank.admittance("real(i(vdp)) = -1e-4\nimag(i(vdp)) = -2e-3\n")
    assert y == complex(1e-4, 2e-3)
    capacitance, quality = bank.capacitance(y)
    assert abs(capacitance - 2e-3 / (2 * 3.141592653589793 * 2.4e9)) < 1e-18
    assert abs(quality - 20) < 1e-9


def test_admittance_rejects_garbled_output():
    for text in ("", "real(i(vdp)) = 1\n", "current 1 2\n"):
        with pytest.raises(ValueError):
            bank.admittance(text)
    with pytest.raises(ValueError):
        bank.capacitance(complex(1e-3, -1e-3))
    with pytest.raises(ValueError):
        bank.deck("tt", 16)


def write_plates(path, time, plates, supply, current):
    """Write the settle run's columns as wrdata does, a time column before each vector."""
    vectors = [plates[name] for name in bank.PLATES] + [supply, current]
    np.savetxt(path, np.column_stack([part for vector in vectors for part in (time, vector)]))


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 10e-9, 10001)
    tau, start = 0.5e-9, 1e-9
    volts = np.where(time < start, 0.0, 0.9 * (1 - np.exp(-(time - start) / tau)))
    found = bank.settle_time(time, volts, start, 10e-9, 0.9, 0.02 * 0.9)
    assert found == pytest.approx(tau * math.log(50), abs=2e-12)

    # A falling edge to zero reads the same
    assert bank.settle_time(time, 0.9 - volts, start, 10e-9, 0.0, 0.02 * 0.9) == pytest.approx(found, abs=2e-12)


def test_settle_time_takes_the_last_exit_from_the_band():
    time = np.linspace(0, 4e-9, 4001)
    volts = np.full_like(time, 0.9)
    volts[(time > 2e-9) & (time < 2.5e-9)] = 0.5
    assert bank.settle_time(time, volts, 1e-9, 4e-9, 0.9, 0.018) == pytest.approx(1.5e-9, abs=2e-12)


def test_settle_time_fails_when_the_plate_never_arrives():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError, match="still"):
        bank.settle_time(time, 0.5 * np.ones_like(time), 1e-9, 4e-9, 0.9, 0.018)
    with pytest.raises(ValueError, match="no samples"):
        bank.settle_time(time, 0.9 * np.ones_like(time), 5e-9, 6e-9, 0.9, 0.018)


def test_worst_picks_the_longest_in_either_order():
    assert bank.worst({"botp0": 1e-9, "botp3": 3e-9}) == ("botp3", 3e-9)
    assert bank.worst({"botp3": 3e-9, "botp0": 1e-9}) == ("botp3", 3e-9)
    with pytest.raises(ValueError):
        bank.worst({})


def test_settle_figures_from_a_written_run(tmp_path):
    time = np.linspace(0, bank.STOP_NS * 1e-9, 17001)
    off, on = bank.OFF_NS * 1e-9, bank.ON_NS * 1e-9

    # Give every plate a time constant of its own, bit 3 of side N the slowest
    plates = {}
    for index, name in enumerate(bank.PLATES):
        tau = (0.2 + 0.1 * index) * 1e-9
        rise = 0.9 * (1 - np.exp(-np.clip(time - off, 0, None) / tau))
        fall = np.exp(-np.clip(time - on, 0, None) / (tau / 2))
        plates[name] = np.where(time < on, rise, rise * fall)
    current = np.where(time > on, -2.5e-3, 0.0)
    write_plates(tmp_path / "plates.txt", time, plates, np.full_like(time, 0.9), current)
    figures = bank.settle_figures(tmp_path / "plates.txt")
    slowest = (0.2 + 0.1 * (len(bank.PLATES) - 1)) * 1e-9
    assert figures["settle_off_ns"] == pytest.approx(1e9 * slowest * math.log(50), abs=2e-3)
    assert figures["settle_on_ns"] == pytest.approx(1e9 * slowest / 2 * math.log(50), abs=2e-3)
    assert figures["settle_ns"] == figures["settle_off_ns"]
    assert figures["code15_pa_ma"] == pytest.approx(2.5)


def test_settle_figures_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        bank.settle_figures(tmp_path / "missing.txt")
    (tmp_path / "short.txt").write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(ValueError, match="columns"):
        bank.settle_figures(tmp_path / "short.txt")
