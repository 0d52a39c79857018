"""Model bench measurements"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from efpa import model_bench


def write_columns(path, *columns):
    """Write columns as wrdata does, a scale column before each vector."""
    scale = columns[0]
    table = np.column_stack([part for column in columns[1:] for part in (scale, column)])
    np.savetxt(path, table)


def test_columns_read_back(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_columns(tmp_path / "data.txt", time, 2 * time, 3 * time)
    scale, (first, second) = model_bench.read_columns(tmp_path / "data.txt", 2)
    assert scale == pytest.approx(time)
    assert first == pytest.approx(2 * time)
    assert second == pytest.approx(3 * time)


def test_columns_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        model_bench.read_columns(tmp_path / "missing.txt", 1)
    (tmp_path / "garbled.txt").write_text("0 1\n0 one\n")
    with pytest.raises(ValueError, match="unreadable"):
        model_bench.read_columns(tmp_path / "garbled.txt", 1)
    write_columns(tmp_path / "short.txt", np.arange(3.0), np.arange(3.0))
    with pytest.raises(ValueError, match="columns"):
        model_bench.read_columns(tmp_path / "short.txt", 2)


def test_on_resistance_of_a_known_stack():
    volts = np.linspace(0, 0.6, 61)
    ohmic = volts / 2.0
    assert model_bench.on_resistance(volts, ohmic, 0.1) == pytest.approx(2.0, rel=1e-9)

    # A stack that saturates shows a higher Ron at the higher current
    bending = 0.3 * np.tanh(volts / 0.6)
    low, high = model_bench.on_resistance(volts, bending, 0.05), model_bench.on_resistance(volts, bending, 0.2)
    assert low < high
    assert low == pytest.approx(0.6 * math.atanh(0.05 / 0.3) / 0.05, rel=1e-3)


def test_on_resistance_fails_outside_its_sweep():
    volts = np.linspace(0, 0.6, 61)
    with pytest.raises(ValueError, match="outside"):
        model_bench.on_resistance(volts, volts / 2.0, 0.5)
    with pytest.raises(ValueError, match="positive"):
        model_bench.on_resistance(volts, volts / 2.0, 0.0)
    with pytest.raises(ValueError, match="does not rise"):
        model_bench.on_resistance(volts, volts[::-1] / 2.0, 0.1)


def ramp_run(capacitance, conductance):
    """The off ramp's time and current for a linear capacitance beside a conductance."""
    time = np.linspace(0, model_bench.RAMP_STOP_NS * 1e-9, 4001)
    volts = model_bench.ramp_volts(time)
    rate = model_bench.RAMP_TOP_V / ((model_bench.RAMP_STOP_NS - model_bench.RAMP_START_NS) * 1e-9)
    slope = np.where((time > model_bench.RAMP_START_NS * 1e-9) & (volts < model_bench.RAMP_TOP_V), rate, 0.0)
    leak_volts = np.linspace(0, model_bench.RAMP_TOP_V, 141)
    return time, capacitance * slope + conductance * volts, leak_volts, conductance * leak_volts


def test_charge_table_takes_out_the_divider_current():
    time, current, leak_volts, leak = ramp_run(1.6e-12, 1 / 8000)
    volts, charge = model_bench.charge_table(time, current, leak_volts, leak)
    assert volts[0] == 0 and volts[-1] == pytest.approx(model_bench.RAMP_TOP_V)
    assert charge == pytest.approx(1.6e-12 * volts, rel=5e-3, abs=1e-16)

    # Left in, the divider would add its 1.4 V average over 8 kohm for 10 ns
    _, kept = model_bench.charge_table(time, current, leak_volts, 0 * leak)
    assert kept[-1] - charge[-1] == pytest.approx(1.4 / 8000 * 10e-9, rel=5e-3)


def test_charge_table_fails_on_a_short_or_unordered_ramp():
    time, current, leak_volts, leak = ramp_run(1.6e-12, 1 / 8000)
    half = len(time) // 2
    with pytest.raises(ValueError, match="stops short"):
        model_bench.charge_table(time[:half], current[:half], leak_volts, leak)
    with pytest.raises(ValueError, match="does not rise"):
        model_bench.charge_table(time[::-1], current, leak_volts, leak)


def test_mid_voltage_follows_the_ramp():
    ramp = np.linspace(0, 2.8, 29)
    mid = np.minimum(ramp, 1.1)
    assert model_bench.mid_voltage(ramp, mid, 0.5) == pytest.approx(0.5)
    assert model_bench.mid_voltage(ramp, mid, 2.0) == pytest.approx(1.1)
    with pytest.raises(ValueError, match="outside"):
        model_bench.mid_voltage(ramp, mid, 3.0)


def write_network(folder, impedances, loads, drop=0.01705):
    """Print files as the network deck writes them, for 1 A into each drain."""
    (folder / "dc.txt").write_text(f"v(vdd_pa) = 0.95\nv(p_dm) = {0.95 - drop}\n")
    for harmonic, (z, out) in enumerate(zip(impedances, loads), start=1):
        sign = -1 if harmonic % 2 else 1
        mode = "dm" if harmonic % 2 else "cm"
        other = "cm" if mode == "dm" else "dm"
        values = {f"v(p_{mode})": z, f"v(n_{mode})": sign * z, f"v(out_{mode})": out,
                  f"v(p_{other})": 0j, f"v(n_{other})": 0j, f"v(out_{other})": 0j}
        lines = [f"{part}({name}) = {getattr(value, 'real' if part == 'real' else 'imag')}"
                 for name, value in values.items() for part in ("real", "imag")]
        (folder / f"h{harmonic}.txt").write_text("\n".join(lines) + "\n")


def test_network_of_a_known_load(tmp_path):
    # 10 ohm a drain at f0 takes 10 W from the two 1 A drives, and all of it reaches 50 ohm
    impedances = [10 + 5j, 2 + 40j, 1j, 3 + 30j, 2 + 10j]
    loads = [math.sqrt(2 * 50 * 10) + 0j, 0j, math.sqrt(2 * 50 * 0.5) * 1j, 0j, 0j]
    write_network(tmp_path, impedances, loads)
    found, shares, r_dc = model_bench.network(tmp_path)
    assert r_dc == pytest.approx(1.705, rel=1e-9)
    assert found[1] == pytest.approx(10 + 5j)
    assert found[2] == pytest.approx(2 + 40j)
    assert shares[1] == pytest.approx(1.0)
    assert shares[2] == pytest.approx(0.0)
    assert shares[3] == 0.0


def test_network_fails_on_a_missing_harmonic(tmp_path):
    write_network(tmp_path, [10 + 5j] * 4, [0j] * 4)
    with pytest.raises(FileNotFoundError):
        model_bench.network(tmp_path)


def test_network_fails_on_a_garbled_line(tmp_path):
    write_network(tmp_path, [10 + 5j] * 5, [0j] * 5)
    (tmp_path / "h3.txt").write_text("real(v(p_dm)) 3.1\n")
    with pytest.raises(ValueError, match="unreadable"):
        model_bench.network(tmp_path)


def test_load_power_of_a_known_sine():
    # v(out) = 1 V cos(w t) over 8 whole cycles: the cos product integrates to T/2, 10 mW in 50 ohm
    window = model_bench.WINDOW_CYCLES * model_bench.PERIOD_NS * 1e-9
    assert model_bench.load_power(window / 2, 0.0) == pytest.approx(0.01, rel=1e-12)
    assert model_bench.load_power(0.0, -window / 2) == pytest.approx(0.01, rel=1e-12)
    assert model_bench.load_power(window, 0.0) == pytest.approx(0.04, rel=1e-12)


def test_duty_cycle_in_either_order_of_edges():
    period = 1 / 2.4e9
    assert model_bench.duty_cycle(0.0, 0.52 * period, period) == pytest.approx(0.52)
    # The falling crossing found first belongs to the cycle before
    assert model_bench.duty_cycle(0.48 * period + 10e-9, 10e-9, period) == pytest.approx(0.52)
    assert model_bench.duty_cycle(0.0, 0.3 * period, period) == pytest.approx(0.3)
    with pytest.raises(ValueError, match="coincide"):
        model_bench.duty_cycle(1e-9, 1e-9, period)
    with pytest.raises(ValueError, match="positive"):
        model_bench.duty_cycle(0.0, 1e-10, 0.0)


def test_conduction_peak_skips_the_discharge():
    time = np.linspace(0, 1e-9, 1001)
    discharge = 0.4 * np.exp(-time / 2e-12)
    conduction = 0.12 * np.sin(np.pi * time / 0.5e-9)
    current = np.where(time < 0.5e-9, discharge + conduction, 0.0)
    result = SimpleNamespace(solution=SimpleNamespace(t=time, i_switch=current), c_avg=1e-12)
    assert model_bench.conduction_peak(result, 2.0) == pytest.approx(0.12, rel=1e-3)
    with pytest.raises(ValueError, match="conducts"):
        model_bench.conduction_peak(result, 200.0)


def test_code_pins_set_the_bits():
    assert model_bench.code_pins(0) == [f"rc{bit} code{bit} 0 100" for bit in range(4)]
    assert model_bench.code_pins(9) == ["rc0 code0 vdd_drv 100", "rc1 code1 0 100", "rc2 code2 0 100",
                                        "rc3 code3 vdd_drv 100"]
    with pytest.raises(ValueError, match="0 to 15"):
        model_bench.code_pins(16)
