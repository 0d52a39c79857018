"""Passive network seen from the drains at f0, 2f0 and 3f0."""

import pytest

from efpa import network

# f0 load per side, differential drive, from the typical run of this network
LOAD_F0 = complex(9.91, 10.87)


@pytest.fixture(scope="module", params=["typ", "bcs", "wcs"])
def passives(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"passives_{request.param}")
    table = network.corner(request.param)
    result = {mode: network.impedances(table, mode, folder / mode) for mode in ("dm", "cm")}
    print(f"\npassives {request.param}:")
    for mode, values in result.items():
        for harmonic, (p_side, n_side) in values.items():
            print(f"  {mode} {harmonic}f0: P {p_side:.2f} ohm, N {n_side:.2f} ohm")
    return request.param, result


def test_sides_alike(passives):
    _, result = passives
    for mode in ("dm", "cm"):
        for harmonic, (p_side, n_side) in result[mode].items():
            # Differential drive returns the N side with opposite sign
            n_seen = -n_side if mode == "dm" else n_side
            assert abs(p_side - n_seen) <= 0.01 * abs(p_side), (mode, harmonic, p_side, n_seen)


def test_load_at_f0(passives):
    corner, result = passives
    load = result["dm"][1][0]
    limit = 0.05 if corner == "typ" else 0.25
    assert abs(load - LOAD_F0) <= limit * abs(LOAD_F0), (corner, load)


def test_open_at_2f0_with_drain_capacitance(passives):
    _, result = passives
    load = abs(result["dm"][1][0])
    for side in result["cm"][2]:
        assert abs(network.with_drain_capacitance(side, 2)) >= 10 * load, side


def test_short_at_3f0(passives):
    _, result = passives
    load = abs(result["dm"][1][0])
    for side in result["dm"][3]:
        assert abs(side) <= 0.3 * load, side


def test_parse_rejects_garbled_output():
    with pytest.raises(ValueError):
        network.parse("real(v(drain_p)) = 1.0\nimag(v(drain_p)) = 2.0\n")
    with pytest.raises(ValueError):
        network.parse("real(v(drain_p)) 1.0\n")
    with pytest.raises(ValueError):
        network.parse("")


def test_parse_known_values():
    text = "real(v(drain_p)) = 1.5\nimag(v(drain_p)) = -2.0\nreal(v(drain_n)) = -1.5\nimag(v(drain_n)) = 2.0\n"
    assert network.parse(text) == (complex(1.5, -2.0), complex(-1.5, 2.0))


def test_drain_capacitance_resonates_an_inductor():
    # 1 nH against the drain capacitance, at the harmonic where they resonate, is an open
    import math
    harmonic = 1 / (2 * math.pi * network.F0 * math.sqrt(1e-9 * network.DRAIN_CAPACITANCE))
    inductor = 1j * 2 * math.pi * harmonic * network.F0 * 1e-9 + 1e-3
    assert abs(network.with_drain_capacitance(inductor, harmonic)) > 1e4
    # and a capacitor is no open
    capacitor = 1 / (1j * 2 * math.pi * network.F0 * network.DRAIN_CAPACITANCE)
    assert abs(network.with_drain_capacitance(capacitor, 1)) < 60
