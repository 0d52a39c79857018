"""Reading ngspice's printed figures."""

import pytest

from efpa import ngspice


def test_values_reads_measures_and_prints():
    log = "pout_dbm            =  1.44102e+01\nvdd_pa 0.95\nonp1 = 1.5 at= 6.7e-08\nx = failed\n"
    found = ngspice.values(log)
    assert found["pout_dbm"] == pytest.approx(14.4102)
    assert found["onp1"] == 1.5
    assert "x" not in found and "vdd_pa" not in found


def test_values_drops_a_measure_that_failed_later():
    assert "a" not in ngspice.values("a = 1.0\na = failed\n")


def test_printed_reads_and_rejects():
    assert ngspice.printed("real(i(v1)) = -2e-3\nimag(i(v1)) = 4e-3\n") == {"real(i(v1))": -2e-3, "imag(i(v1))": 4e-3}
    for bad in ("real(i(v1)) -2e-3\n", "a = nope\n"):
        with pytest.raises(ValueError):
            ngspice.printed(bad)


def test_header_rejects_an_unknown_corner():
    with pytest.raises(ngspice.SimulationError):
        ngspice.header("nokit_corner")
