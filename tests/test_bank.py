"""Trim bank: on and off capacitance of each unit."""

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
    # Code 0 holds every unit off, so its loss is the bias resistors', not the switches'
    assert all(q >= 8 for code, (_, q) in found.items() if code), (corner, found)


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
