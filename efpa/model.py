"""Drain waveform model"""

import math
from dataclasses import dataclass

import numpy as np

SAMPLES = 4096
BRACKET_STEPS = 40
SHAPES = {"class E": (), "E/F2,3": ("open", "short")}
CLASS_E_GUESS = (1.1525, 0.1836)


@dataclass(frozen=True)
class Drain:
    """Switch-and-resistor drain over one period: θ = ω·t, on for 0 ≤ θ < φ = 2π·D."""
    ron: float
    zc: float       # Z_c = 1/(ω·Cout)
    phi: float      # φ = 2π·D
    tau: float      # τ = ω·Ron·Cout = Ron/Z_c


@dataclass
class Solution:
    """Periodic steady state of one drain, currents positive from the drain into each branch."""
    t: np.ndarray
    v: np.ndarray
    i_switch: np.ndarray
    i_cap: np.ndarray
    v_harmonic: np.ndarray      # V_n, two-sided, n = 0..K
    i_harmonic: np.ndarray      # I_sw,n into the switch and Cout, n = 0..K
    v_dc: float
    i_dc: float
    p_dc: float
    p_harmonic: np.ndarray      # P_n into the network, n = 1..K
    p_conduction: float
    v_on: float
    slope_on: float
    v_peak: float
    switch_peak: float          # largest |g·v|, the discharge V_on/Ron when hard-switched
    switch_rms: float           # of g·v, discharge included


@dataclass
class Tuning:
    """Class-E switching point of one tuning shape, normalized to R_L = VDD = f0 = 1."""
    shape: tuple
    x: float                    # X_L/R_L
    c: float                    # ω·Cs·R_L
    solution: Solution
    merit: dict


@dataclass
class OperatingPoint:
    """Design-level figures of one drain with a nonlinear output charge."""
    p_out: float
    p_dc: float
    efficiency: float
    v_on: float
    v_peak: float
    switch_peak: float
    c_avg: float
    e_left: float
    losses: dict
    solution: Solution


def arc(alpha, a, b):
    """∫_a^b e^{αθ} dθ = (e^{αb} − e^{αa})/α, or b − a at α = 0."""
    alpha = np.asarray(alpha, dtype=complex)
    zero = alpha == 0
    safe = np.where(zero, 1.0, alpha)
    return np.where(zero, b - a, (np.exp(safe * b) - np.exp(safe * a)) / safe)


def ramp(beta, a, b):
    """∫_a^b (θ − a)·e^{βθ} dθ = ((b − a)·e^{βb} − ∫_a^b e^{βθ} dθ)/β, or (b − a)²/2 at β = 0."""
    beta = np.asarray(beta, dtype=complex)
    zero = beta == 0
    safe = np.where(zero, 1.0, beta)
    return np.where(zero, (b - a) ** 2 / 2, ((b - a) * np.exp(safe * b) - arc(safe, a, b)) / safe)


def particular(k, drain):
    """p_k = Ron/(1 + jkτ), the on-state response to e^{jkθ}."""
    return drain.ron / (1 + 1j * k * drain.tau)


def discharge(k, drain):
    """h_k·(1 − e^{−φ/τ}) = p_k·(e^{jkφ} − 1) + Z_c·∫_φ^{2π} e^{jkθ} dθ (v continuous at both edges)."""
    charge = (particular(k, drain) * (np.exp(1j * k * drain.phi) - 1)
              + drain.zc * arc(1j * k, drain.phi, 2 * np.pi))
    return charge / -math.expm1(-drain.phi / drain.tau)


def at_turn_off(k, drain):
    """w_k(φ) = h_k·e^{−φ/τ} + p_k·e^{jkφ}."""
    return (discharge(k, drain) * math.exp(-drain.phi / drain.tau)
            + particular(k, drain) * np.exp(1j * k * drain.phi))


def response(k, theta, drain):
    """w_k(θ) = h_k·e^{−θ/τ} + p_k·e^{jkθ} while on, w_k(φ) + Z_c·∫_φ^θ e^{jkθ'} dθ' while off."""
    k = np.asarray(k)[:, None]
    on = discharge(k, drain) * np.exp(-theta / drain.tau) + particular(k, drain) * np.exp(1j * k * theta)
    off = at_turn_off(k, drain) + drain.zc * arc(1j * k, drain.phi, theta)
    return np.where(theta < drain.phi, on, off)


def response_harmonics(k, n, drain):
    """W_{k,n} = (1/2π)·∫_0^{2π} w_k(θ)·e^{−jnθ} dθ, split into the on and off intervals."""
    k = np.asarray(k)[:, None]
    n = np.asarray(n)[None, :]
    phi, full = drain.phi, 2 * np.pi
    on = (discharge(k, drain) * arc(-1 / drain.tau - 1j * n, 0, phi)
          + particular(k, drain) * arc(1j * (k - n), 0, phi))
    hold = at_turn_off(k, drain) * arc(-1j * n, phi, full)
    safe_k = np.where(k == 0, 1, k)
    rising = (arc(1j * (k - n), phi, full) - np.exp(1j * k * phi) * arc(-1j * n, phi, full)) / (1j * safe_k)
    swing = np.where(k == 0, ramp(-1j * n, phi, full), rising)
    return (on + hold + drain.zc * swing) / full


def real_basis(table):
    """Last axis over the unknowns u = [I_0, Re I_1, Im I_1, ...] of I_k·w_k + conj(I_k)·w_{−k}."""
    harmonics = (table.shape[0] - 1) // 2
    columns = [table[harmonics]]
    for k in range(1, harmonics + 1):
        positive, negative = table[harmonics + k], table[harmonics - k]
        columns += [positive + negative, 1j * (positive - negative)]
    return np.array(columns).T


def network_condition(impedance, z_ref):
    """a_n·V_n + b_n·I_sw,n = 0 with (a, b) = (1, Z_n) for |Z_n| ≤ z_ref, else (z_ref/Z_n, z_ref)."""
    a = np.ones(impedance.shape, dtype=complex)
    b = impedance.astype(complex)
    large = np.isinf(impedance) | (np.abs(impedance) > z_ref)
    finite = large & ~np.isinf(impedance)
    a[large] = 0
    a[finite] = z_ref / impedance[finite]
    b[large] = z_ref
    return a, b


def per_harmonic(values, fill, size=None):
    """x_n for n = 1..K from a sequence, or from a {n: x_n} mapping with fill where n is missing."""
    if not isinstance(values, dict):
        return np.atleast_1d(np.asarray(values, dtype=complex))
    if not all(isinstance(n, (int, np.integer)) and n >= 1 for n in values):
        raise ValueError(f"harmonic numbers must be integers from 1, got {sorted(values, key=str)}")
    table = np.full(size or max(values, default=0), fill, dtype=complex)
    for n, value in values.items():
        if n > table.size:
            raise ValueError(f"harmonic {n} is beyond the network's last harmonic {table.size}")
        table[n - 1] = value
    return table


def check_inputs(impedances, ron, cout, vdd, f0, duty, r_dc, samples):
    """Reject a network, switch or supply that the solve cannot represent."""
    if impedances.ndim != 1 or impedances.size == 0:
        raise ValueError("no harmonics given: pass Z_n for n = 1..K as a sequence")
    if np.isnan(impedances).any():
        raise ValueError(f"Z_n is not a number at n = {np.flatnonzero(np.isnan(impedances)) + 1}")
    negative = np.flatnonzero(impedances.real < 0) + 1
    if negative.size:
        raise ValueError(f"Re Z_n < 0 at n = {negative.tolist()}: the network must be passive")
    if not ron > 0:
        raise ValueError(f"Ron must be positive, got {ron}")
    if not cout > 0:
        raise ValueError(f"Cout must be positive, got {cout}: above the last harmonic the drain sees only Cout")
    if not f0 > 0:
        raise ValueError(f"f0 must be positive, got {f0}")
    if not 0 < duty <= 1:
        raise ValueError(f"duty must lie in (0, 1], got {duty}")
    if not r_dc >= 0:
        raise ValueError(f"r_dc must not be negative, got {r_dc}")
    if not math.isfinite(vdd):
        raise ValueError(f"VDD must be finite, got {vdd}")
    if samples < max(64, 8 * impedances.size):
        raise ValueError(f"{samples} samples are too few: use at least {max(64, 8 * impedances.size)}")


def solve(impedances, ron, cout, vdd, f0, duty=0.5, r_dc=0.0, samples=SAMPLES):
    """Solve KCL at the drain, I_DC·δ_n0 = I_sw,n + I_net,n, for the drain current harmonics n = 0..K.

    Z_n is the impedance that one drain sees at n·f0 for n = 1..K (a differential
    pair passes Z_diff/2 at odd n and the common-mode impedance at even n), 0 for a
    short and inf for an open, given as a sequence or as {n: Z_n} with missing n
    open. Above K the network is open, so the current into the switch and Cout holds
    only harmonics 0..K and the voltage follows from it in closed form (Kee, thesis,
    Section 5.2, with Ron in place of the ideal switch). The solve has no harmonic
    truncation, and samples sets only the waveform grid for the peaks.
    """
    impedances = per_harmonic(impedances, complex(np.inf))
    check_inputs(impedances, ron, cout, vdd, f0, duty, r_dc, samples)
    omega = 2 * np.pi * f0
    zc = 1 / (omega * cout)
    drain = Drain(ron=ron, zc=zc, phi=2 * np.pi * duty, tau=ron / zc)
    harmonics = impedances.size
    orders = np.arange(-harmonics, harmonics + 1)

    # Map the unknown currents to V_n and I_sw,n
    voltage = real_basis(response_harmonics(orders, np.arange(harmonics + 1), drain))
    current = np.zeros((harmonics + 1, 2 * harmonics + 1), dtype=complex)
    current[0, 0] = 1
    for n in range(1, harmonics + 1):
        current[n, 2 * n - 1], current[n, 2 * n] = 1, 1j

    # Stack the mean-voltage row and the network rows
    a, b = network_condition(impedances, zc)
    rows = a[:, None] * voltage[1:] + b[:, None] * current[1:]
    matrix = np.vstack([voltage[0].real + r_dc * current[0].real, rows.real, rows.imag])
    rhs = np.zeros(2 * harmonics + 1)
    rhs[0] = vdd
    unknowns = np.linalg.solve(matrix, rhs)
    return evaluate(unknowns, voltage @ unknowns, current @ unknowns, drain, vdd, f0, samples)


def drain_current(i_harmonic, theta):
    """i_sw(θ) = I_0 + 2·Re Σ_k I_k·e^{jkθ}, the current into the switch and Cout."""
    k = np.arange(1, i_harmonic.size)
    return i_harmonic[0].real + 2 * np.real(i_harmonic[1:] @ np.exp(1j * np.outer(k, theta)))


def harmonic_power(v_harmonic, i_harmonic):
    """P_n = ½·Re(V̂_n·conj(Î_net,n)) = −2·Re(V_n·conj(I_sw,n)) for two-sided V_n and I_sw,n."""
    return -2 * np.real(v_harmonic[1:] * np.conj(i_harmonic[1:]))


def evaluate(unknowns, v_harmonic, i_harmonic, drain, vdd, f0, samples):
    """Waveforms and figures from the solved drain current harmonics."""
    harmonics = i_harmonic.size - 1
    orders = np.arange(-harmonics, harmonics + 1)
    theta = 2 * np.pi * np.arange(samples) / samples
    v = real_basis(response(orders, theta, drain)).real @ unknowns
    i_switch = np.where(theta < drain.phi, v / drain.ron, 0.0)
    i_cap = drain_current(i_harmonic, theta) - i_switch

    # Take turn-on and turn-off from the closed form, not from the samples
    v_on = float(v[0])
    v_off = float(real_basis(at_turn_off(orders, drain)).real @ unknowns)
    slope_on = float(drain_current(i_harmonic, np.array([0.0]))[0]) * drain.zc * 2 * np.pi * f0

    # Take the conduction loss from the power balance so that it holds the discharge too
    v_dc, i_dc = float(v_harmonic[0].real), float(i_harmonic[0].real)
    p_harmonic = harmonic_power(v_harmonic, i_harmonic)
    p_conduction = v_dc * i_dc - float(p_harmonic.sum())
    return Solution(
        t=theta / (2 * np.pi * f0), v=v, i_switch=i_switch, i_cap=i_cap,
        v_harmonic=v_harmonic, i_harmonic=i_harmonic, v_dc=v_dc, i_dc=i_dc, p_dc=vdd * i_dc,
        p_harmonic=p_harmonic, p_conduction=p_conduction, v_on=v_on, slope_on=slope_on,
        v_peak=float(v.max()), switch_peak=float(max(np.abs(i_switch).max(), abs(v_off) / drain.ron)),
        switch_rms=math.sqrt(max(p_conduction, 0.0) / drain.ron))


def shape_impedances(shape, x, c, resistance=1.0):
    """Z_1 = R·(1 + jx), then per overtone n: open Z_n = jR/(n·c) (cancels Cs), short 0, shunt inf."""
    impedance = [resistance * (1 + 1j * x)]
    for n, kind in enumerate(shape, start=2):
        if kind == "open":
            impedance.append(1j * resistance / (n * c))
        elif kind == "short":
            impedance.append(0j)
        elif kind == "shunt":
            impedance.append(complex(np.inf))
        else:
            raise ValueError(f"harmonic {n} is {kind!r}: use open, short or shunt")
    return impedance


def switching_residual(shape, x, c, duty, ron_ratio, samples):
    """r = (v(T⁻)/VDD, (dv/dθ)(T⁻)/VDD) at R_L = VDD = f0 = 1 and Cs = c/ω."""
    cs = c / (2 * np.pi)
    found = solve(shape_impedances(shape, x, c), ron_ratio, cs, 1.0, 1.0, duty, samples=samples)
    return np.array([found.v_on, found.slope_on / (2 * np.pi)]), found


def merit(found, cs, f0=1.0):
    """F_V = V_pk/V_DC, F_I = I_rms/I_DC, F_C = P_out/(V_DC²·ω·Cs), F_PI = I_pk/I_DC."""
    p_out = float(found.p_harmonic.sum())
    return {"F_V": found.v_peak / found.v_dc, "F_I": found.switch_rms / found.i_dc,
            "F_C": p_out / (found.v_dc ** 2 * 2 * np.pi * f0 * cs), "F_PI": found.switch_peak / found.i_dc}


def tune(shape, duty=0.5, ron_ratio=1e-4, samples=SAMPLES, guess=CLASS_E_GUESS, iterations=30):
    """Solve r(x, c) = 0 by Newton with a finite-difference Jacobian (Kee, thesis, Section 5.4)."""
    shape = tuple(shape)
    point = np.array(guess, dtype=float)
    for _ in range(iterations):
        residual, found = switching_residual(shape, *point, duty, ron_ratio, samples)
        if np.abs(residual).max() < 1e-10:
            return Tuning(shape, float(point[0]), float(point[1]), found, merit(found, point[1] / (2 * np.pi)))

        # Step each unknown by a small relative amount for the Jacobian
        jacobian = np.empty((2, 2))
        for column in range(2):
            step = 1e-6 * max(abs(point[column]), 1e-3)
            moved = point.copy()
            moved[column] += step
            moved_residual = switching_residual(shape, *moved, duty, ron_ratio, samples)[0]
            jacobian[:, column] = (moved_residual - residual) / step
        point = point - np.linalg.solve(jacobian, residual)
        if point[1] <= 0:
            raise ValueError(f"no class-E point for {shape}: the search left for ω·Cs·R ≤ 0")
    raise ValueError(f"no class-E point for {shape} after {iterations} Newton steps, residual {residual}")


def check_charge(volts, charge):
    """Q(V) must be a table from 0 V with volts rising and charge not falling."""
    if volts.ndim != 1 or volts.shape != charge.shape:
        raise ValueError(f"volts and charge must be 1-D of one length, got {volts.shape} and {charge.shape}")
    if volts.size < 2:
        raise ValueError(f"the charge table needs at least 2 points, got {volts.size}")
    if volts[0] != 0:
        raise ValueError(f"the charge table must start at 0 V, got {volts[0]} V")
    if not (np.diff(volts) > 0).all():
        raise ValueError("the charge table's volts must be strictly ascending")
    if (np.diff(charge) < 0).any():
        raise ValueError("the charge table's charge falls with voltage: a negative capacitance")


def charge_at(volts, charge, v):
    """Q(v) by linear interpolation inside the table."""
    if v > volts[-1]:
        raise ValueError(f"the drain reaches {v:.3f} V but the charge table ends at {volts[-1]:.3f} V")
    return float(np.interp(v, volts, charge))


def average_capacitance(volts, charge, v_on, v_peak):
    """C_avg = (Q(V_pk) − Q(V_on))/(V_pk − V_on), over the whole swing from 0 when V_on < 1 mV."""
    # Average over the rising swing from 0 when the drain peaks at turn-on, because the
    # network then discharges nothing and the falling swing is empty
    if v_on < 1e-3 or v_peak - v_on < 1e-3:
        v_on = 0.0
    return (charge_at(volts, charge, v_peak) - charge_at(volts, charge, v_on)) / (v_peak - v_on)


def energy_left(volts, charge, v_on):
    """E_left = ∫_0^{V_on} v dQ(v), trapezoid on the table."""
    if v_on <= 0:
        return 0.0
    inside = volts < v_on
    v = np.append(volts[inside], v_on)
    q = np.append(charge[inside], charge_at(volts, charge, v_on))
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(q)))


def amplifier(ron, volts, charge, impedances, vdd, f0, duty=0.5, r_dc=0.0, shares=None,
              samples=SAMPLES, iterations=40):
    """Solve with Cout = C_avg until it settles, then charge f0·(E_left − ½·C_avg·V_on²) to the supply.

    The charge table Q(V) is the drain node's with the switch off, volts ascending
    from 0. A cascode stack holds charge below about 1.2 V that a linear Cout misses
    and dumps it at turn-on (Kee, thesis, Section 4.1). shares holds per harmonic
    the part of P_n that reaches the load (default 1), and impedances holds the Z_n
    that one drain sees, each as a sequence or a {n: value} mapping as in solve.
    """
    volts = np.asarray(volts, dtype=float)
    charge = np.asarray(charge, dtype=float)
    check_charge(volts, charge)
    if not vdd > 0:
        raise ValueError(f"VDD must be positive, got {vdd}")
    impedances = per_harmonic(impedances, complex(np.inf))
    shares = np.ones(impedances.size) if shares is None else per_harmonic(shares, 1.0, impedances.size)
    if shares.shape != impedances.shape or np.iscomplex(shares).any() or not (0 <= shares.real).all() \
            or not (shares.real <= 1).all():
        raise ValueError(f"shares needs one value in [0, 1] per harmonic ({impedances.size}), got {shares}")
    shares = shares.real

    # Find C_avg = C_avg(solve(C_avg)) by regula falsi, because the plain iteration diverges
    # where V_on moves faster with Cout than the averaged swing does
    def excess(c):
        found = solve(impedances, ron, c, vdd, f0, duty, r_dc, samples)
        return average_capacitance(volts, charge, found.v_on, found.v_peak) - c, found

    # Bracket the root from Q(VDD)/VDD
    low = high = charge_at(volts, charge, vdd) / vdd
    error_low, error_high = excess(low)[0], excess(high)[0]
    for _ in range(BRACKET_STEPS):
        if error_low > 0:
            break
        low /= 2
        error_low = excess(low)[0]
    for _ in range(BRACKET_STEPS):
        if error_high < 0:
            break
        high *= 2
        error_high = excess(high)[0]
    if not error_low > 0 > error_high:
        raise ValueError(f"C_avg did not settle: no root between {low:.4g} and {high:.4g} F")

    # Narrow it, halving the kept end's error when the same end moves twice (Illinois)
    side = 0
    for _ in range(iterations):
        c_avg = (low * error_high - high * error_low) / (error_high - error_low)
        error, found = excess(c_avg)
        if abs(error) <= 1e-9 * c_avg:
            break
        if error > 0:
            low, error_low = c_avg, error
            error_high *= 0.5 if side == 1 else 1.0
            side = 1
        else:
            high, error_high = c_avg, error
            error_low *= 0.5 if side == -1 else 1.0
            side = -1
    else:
        raise ValueError(f"C_avg did not settle to 1e-9 in {iterations} iterations, last {c_avg:.4g} F")

    # Add the stack's own charge left at turn-on, beyond what Ron already dissipates
    v_on = max(found.v_on, 0.0)
    e_left = energy_left(volts, charge, v_on)
    stack = f0 * (e_left - 0.5 * c_avg * v_on ** 2)
    p_out = float(shares @ found.p_harmonic)
    p_dc = found.p_dc + stack
    losses = {"conduction": found.p_conduction, "stack": stack, "dc_resistance": r_dc * found.i_dc ** 2,
              "network": float((1 - shares) @ found.p_harmonic)}
    return OperatingPoint(p_out=p_out, p_dc=p_dc, efficiency=p_out / p_dc, v_on=found.v_on,
                          v_peak=found.v_peak, switch_peak=found.switch_peak, c_avg=c_avg, e_left=e_left,
                          losses=losses, solution=found)


def main():
    """Print the class-E and E/F2,3 switching points that the model finds."""
    for name, shape in SHAPES.items():
        found = tune(shape)
        figures = ", ".join(f"{key} {value:.4f}" for key, value in found.merit.items())
        p_out = found.solution.p_harmonic.sum()
        print(f"{name}: X_L/R {found.x:.4f}, w*Cs*R {found.c:.4f}, P_out {p_out:.4f} VDD^2/R, "
              f"V_pk {found.solution.v_peak:.4f} VDD, {figures}")


if __name__ == "__main__":
    main()
