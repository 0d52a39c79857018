"""Model bench: the stack, the network and the model against the extracted core."""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from efpa import model, ngspice

ROOT = ngspice.ROOT
F0 = 2.4e9
HARMONICS = 5
RAMP_START_NS = 1.0
RAMP_STOP_NS = 11.0
RAMP_TOP_V = 2.8
DC_SINK = 10e-3
SETTLE_NS = 10.0
WINDOW_CYCLES = 8
CODE = 0
DUTY = 0.5
WORKERS = 4
SWEEP_SUPPLIES = (0.9, 0.925, 0.95, 0.975, 1.0)
PERIOD_NS = 1e9 / F0
STOP_NS = SETTLE_NS + WINDOW_CYCLES * PERIOD_NS + 0.05


def code_pins(code):
    """Resistors that force the code pins, 100 ohm to VDD_DRV or ground."""
    if code not in range(16):
        raise ValueError(f"the code must lie in 0 to 15, got {code!r}")
    return [f"rc{bit} code{bit} {'vdd_drv' if (code >> bit) & 1 else '0'} 100" for bit in range(4)]


def _includes(header, netlist, *paths):
    return [f".include {header}", f".include {netlist}", *(f".include {ROOT / path}" for path in paths)]


def stack_deck(header, netlist, code=CODE):
    """The stack on (drain swept at DC) and off (drains ramped, core held by EN low at one code)."""
    lines = [
        f"efpa model bench: switch stack on and off, {RAMP_STOP_NS:g} ns simulated",
        *_includes(header, netlist, "spice/efpa_driver.sp", "spice/efpa_core.sp", "benches/efpa_bias.inc"),
        "vpa vdd_pa 0 {vdd}",
        "vdr vdd_drv 0 {vdrv}",
        "vcs vcas_src 0 {vcas}",
        "rcs vcas_src vcas {rvcas}",
        "vts vth 0 {vth}",
        "",
        "* on: side P at the driver's high level, side N off",
        "vgon gate_on 0 {vdrv}",
        "vdon drain_on 0 0",
        "vdoff drain_idle 0 0",
        "xon drain_on drain_idle gate_on 0 vcas 0 efpa_switch",
        "",
        "* off: the whole core disabled, both drains ramped together",
        "rip rfin_p 0 50",
        "rin rfin_n 0 50",
        "ren en 0 100",
        *code_pins(code),
        "rsb strobe 0 100",
        f"vdp dp 0 pwl(0 0 {RAMP_START_NS}n 0 {RAMP_STOP_NS}n {RAMP_TOP_V})",
        f"vdn dn 0 pwl(0 0 {RAMP_START_NS}n 0 {RAMP_STOP_NS}n {RAMP_TOP_V})",
        "xcore rfin_p rfin_n en 0 code3 code2 code1 code0 vcas vth strobe comp rf_ok dp dn vdd_pa vdd_drv 0 efpa_core",
        "",
        ".control",
        "dc vdon 0 0.9 0.01",
        "wrdata stack_on.txt -i(vdon)",
        f"dc vdp 0 {RAMP_TOP_V} 0.02",
        "wrdata stack_leak.txt -i(vdp)",
        f"tran 5p {RAMP_STOP_NS}n",
        "let current = -i(vdp)",
        "wrdata stack_off.txt current v(xcore.xsw.mid_p)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def network_deck(header, netlist):
    """Tanks, balun and load driven by 1 A at each drain: opposite at odd harmonics, equal at even."""
    lines = [
        "efpa model bench: passive network from f0 to 5f0",
        *_includes(header, netlist, "spice/passives/efpa_tank.sp", "spice/passives/efpa_balun.sp"),
        "vpa vdd_pa 0 {vdd}",
    ]
    for mode, phase in (("dm", 180), ("cm", 0)):
        lines += [
            f"xtp_{mode} vdd_pa p_{mode} efpa_tank",
            f"xtn_{mode} vdd_pa n_{mode} efpa_tank",
            f"xbal_{mode} p_{mode} n_{mode} out_{mode} 0 efpa_balun",
            f"rload_{mode} out_{mode} 0 50",
            f"ip_{mode} 0 p_{mode} dc 0 ac 1",
            f"in_{mode} 0 n_{mode} dc 0 ac 1 {phase}",
            f"isp_{mode} p_{mode} 0 dc {DC_SINK}",
            f"isn_{mode} n_{mode} 0 dc {DC_SINK}",
        ]
    lines += [".control", "op", "print v(vdd_pa) v(p_dm) > dc.txt"]
    for harmonic in range(1, HARMONICS + 1):
        lines += [
            f"ac lin 1 {harmonic * F0} {harmonic * F0}",
            "print real(v(p_dm)) imag(v(p_dm)) real(v(n_dm)) imag(v(n_dm)) real(v(out_dm)) imag(v(out_dm))"
            f" real(v(p_cm)) imag(v(p_cm)) real(v(n_cm)) imag(v(n_cm)) real(v(out_cm)) imag(v(out_cm)) > h{harmonic}.txt",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_deck(header, netlist):
    """The extracted core in the amplifier's fixture at one forced code, no trim logic."""
    kept = []
    skip = False
    for line in ngspice.pa_fixture().split("\n"):
        if line.startswith("xlogic"):
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        kept.append(line)
    start = SETTLE_NS
    stop = SETTLE_NS + WINDOW_CYCLES * PERIOD_NS
    window = f"from={start:.4f}n to={stop:.4f}n"
    lines = [
        f"efpa model bench: extracted core at code {CODE}, {STOP_NS:.2f} ns simulated",
        *_includes(header, netlist, "spice/efpa_driver.sp", "spice/efpa_core.sp",
                   "spice/passives/efpa_tank.sp", "spice/passives/efpa_balun.sp"),
        *kept,
        f"* code {CODE} forced, detector idle",
        *code_pins(CODE),
        "rsb strobe_det 0 100",
        "",
        "* fundamental at the load",
        "bc1 oc1 0 v=v(out)*cos(2*pi*f0*time)",
        "bs1 os1 0 v=v(out)*sin(2*pi*f0*time)",
        ".save v(out) v(drain_p) v(drain_n) v(xdut.gate_p) v(xdut.gate_n) v(vt) v(xdut.xsw.mid_p) i(vpa) v(oc1) v(os1)",
        f".meas tran ic1 integ v(oc1) {window}",
        f".meas tran is1 integ v(os1) {window}",
        f".meas tran ipa avg i(vpa) {window}",
        f".meas tran dpk max v(drain_p) {window}",
        f".meas tran mpk max v(xdut.xsw.mid_p) {window}",
        f".meas tran onp find v(drain_p) when v(xdut.gate_p)=v(vt) rise=1 td={start:.4f}n",
        f".meas tran ontime when v(xdut.gate_p)=v(vt) rise=1 td={start:.4f}n",
        f".meas tran offtime when v(xdut.gate_p)=v(vt) fall=1 td={start:.4f}n",
        ".control",
        f"tran 1p {STOP_NS:.4f}n 0 1p",
        "wrdata core_waves.txt v(drain_p) v(drain_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.xsw.mid_p)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load_power(cosine, sine, cycles=WINDOW_CYCLES, load=50.0):
    """Fundamental power in the load from v(out)·cos and v(out)·sin integrated over whole cycles."""
    window = cycles * PERIOD_NS * 1e-9
    return ((2 * cosine / window) ** 2 + (2 * sine / window) ** 2) / (2 * load)


def read_columns(path, columns):
    """Columns of a wrdata file as arrays; wrdata writes a scale column before each vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"unreadable data file {path}: {error}") from None
    if table.shape[1] != 2 * columns or len(table) < 2:
        raise ValueError(f"{path} holds {table.shape[1]} columns in {len(table)} rows, expected {2 * columns}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(columns)]


def on_resistance(volts, amps, current):
    """Ron = V/I of the on stack at the given current, from its DC sweep."""
    if current <= 0:
        raise ValueError(f"the switch current must be positive, got {current}")
    if np.any(np.diff(amps) <= 0):
        raise ValueError("the on stack's current does not rise with its drain voltage")
    if not amps[1] <= current <= amps[-1]:
        raise ValueError(f"{current * 1e3:.1f} mA lies outside the sweep, {amps[1] * 1e3:.1f} to {amps[-1] * 1e3:.1f} mA")
    return float(np.interp(current, amps, volts)) / current


def ramp_volts(time):
    """The drain ramp's voltage at each time."""
    share = (time - RAMP_START_NS * 1e-9) / ((RAMP_STOP_NS - RAMP_START_NS) * 1e-9)
    return RAMP_TOP_V * np.clip(share, 0, 1)


def charge_table(time, current, leak_volts, leak, points=57):
    """Q(V) of the drain from its ramp, less the DC current that the same voltage draws at rest.

    The detector's divider holds 8 kohm of rppd from DRAIN_P to ground, which would
    otherwise count as charge.
    """
    if np.any(np.diff(time) <= 0) or np.any(np.diff(leak_volts) <= 0):
        raise ValueError("the ramp's time or the leak sweep's voltage does not rise")
    volts = ramp_volts(time)
    if volts[-1] < 0.99 * RAMP_TOP_V or leak_volts[-1] < 0.99 * RAMP_TOP_V:
        raise ValueError(f"the ramp or the leak sweep stops short of {RAMP_TOP_V} V")
    displacement = current - np.interp(volts, leak_volts, leak)
    charge = np.r_[0, np.cumsum(0.5 * (displacement[1:] + displacement[:-1]) * np.diff(time))]
    grid = np.linspace(0, RAMP_TOP_V, points)
    rising = np.r_[True, np.diff(volts) > 0]
    return grid, np.interp(grid, volts[rising], charge[rising])


def mid_voltage(ramp, mid, drain):
    """The stack's mid node at a drain voltage, from the off ramp."""
    if not ramp[0] <= drain <= ramp[-1]:
        raise ValueError(f"{drain:.3f} V lies outside the off ramp, {ramp[0]:.3f} to {ramp[-1]:.3f} V")
    rising = np.r_[True, np.diff(ramp) > 0]
    return float(np.interp(drain, ramp[rising], mid[rising]))


def network(folder):
    """Each drain's impedance and the share of its power that reaches the load, from f0 to 5f0."""
    dc = ngspice.printed((folder / "dc.txt").read_text())
    r_dc = (dc["v(vdd_pa)"] - dc["v(p_dm)"]) / DC_SINK
    impedances, shares = {}, {}
    for harmonic in range(1, HARMONICS + 1):
        found = ngspice.printed((folder / f"h{harmonic}.txt").read_text())
        mode, sign = ("dm", -1) if harmonic % 2 else ("cm", 1)
        def phasor(node):
            return complex(found[f"real(v({node}_{mode}))"], found[f"imag(v({node}_{mode}))"])
        drain_p, drain_n, out = phasor("p"), phasor("n"), phasor("out")
        power_in = 0.5 * (drain_p.real + sign * drain_n.real)
        impedances[harmonic] = drain_p
        shares[harmonic] = 0.5 * abs(out) ** 2 / 50 / power_in if power_in > 0 else 0.0
    return impedances, shares, r_dc


def conduction_peak(result, ron):
    """Switch current peak once the turn-on discharge has died away (ten Ron·C_avg)."""
    solution = result.solution
    settled = solution.t > 10 * ron * result.c_avg
    on = settled & (solution.i_switch != 0)
    if not on.any():
        raise ValueError("the switch conducts for less than ten Ron*C_avg")
    return float(solution.i_switch[on].max())


def duty_cycle(rise, fall, period):
    """Share of the period from a gate's rising threshold crossing to its next falling one."""
    if not period > 0:
        raise ValueError(f"the period must be positive, got {period}")
    share = ((fall - rise) / period) % 1.0
    if share == 0:
        raise ValueError("the gate's rising and falling crossings coincide")
    return share


def predict(volts_on, amps_on, volts_off, charge, impedances, shares, r_dc, vdd, duty):
    """The model's operating point, with Ron taken again at each solution's conduction peak."""
    current = 0.5 * amps_on[-1]
    for _ in range(20):
        ron = on_resistance(volts_on, amps_on, current)
        result = model.amplifier(ron=ron, volts=volts_off, charge=charge, impedances=impedances,
                                 shares=shares, r_dc=r_dc, vdd=vdd, f0=F0, duty=duty)
        peak = conduction_peak(result, ron)
        if abs(peak - current) < 1e-3 * current:
            return ron, peak, result
        current = peak
    raise ValueError("Ron and the switch current peak did not settle in 20 passes")


def stack_inputs(folder):
    """The on stack's sweep and the off stack's Q(V) from one stack run's folder."""
    volts_on, (amps_on,) = read_columns(folder / "stack_on.txt", 1)
    time, (current, mid) = read_columns(folder / "stack_off.txt", 2)
    leak_volts, (leak,) = read_columns(folder / "stack_leak.txt", 1)
    volts_off, charge = charge_table(time, current, leak_volts, leak)
    return {"volts_on": volts_on, "amps_on": amps_on, "volts_off": volts_off, "charge": charge,
            "ramp": ramp_volts(time), "mid": mid}


def save_inputs(path, stack, impedances, shares, r_dc, vdd):
    """Write the model's inputs, so that the plots can solve it again."""
    table = {"vdd": vdd, "f0": F0, "duty": DUTY, "r_dc": r_dc,
             "impedances": {str(n): [z.real, z.imag] for n, z in impedances.items()},
             "shares": {str(n): share for n, share in shares.items()},
             "volts_on": stack["volts_on"].tolist(), "amps_on": stack["amps_on"].tolist(),
             "volts_off": stack["volts_off"].tolist(), "charge": stack["charge"].tolist()}
    path.write_text(json.dumps(table, indent=1) + "\n")


def simulate_all(folder, decks):
    """Run each deck in its own folder, one ngspice thread each, WORKERS at a time."""
    def simulate(name):
        log = ngspice.run(decks[name], folder / name, name)
        print(f"model: {name} done", flush=True)
        return ngspice.values(log)

    with ThreadPoolExecutor(min(WORKERS, len(decks))) as pool:
        return dict(zip(decks, pool.map(simulate, decks)))


def bench(folder, header, netlist, vdd):
    """Figures of the model and of the extracted core at the stored code."""
    decks = {"stack": stack_deck(header, netlist), "network": network_deck(header, netlist),
             "core": core_deck(header, netlist)}
    results = simulate_all(folder, decks)
    stack = stack_inputs(folder / "stack")
    impedances, shares, r_dc = network(folder / "network")
    save_inputs(folder / "model_inputs.json", stack, impedances, shares, r_dc, vdd)

    # Read the core run, whose gate duty is printed beside the model's
    core = results["core"]
    try:
        core_duty = duty_cycle(core["ontime"], core["offtime"], PERIOD_NS * 1e-9)
        core_pout, core_pdc = load_power(core["ic1"], core["is1"]), -core["ipa"] * vdd
        core_eff = 100 * core_pout / core_pdc
        core_pout_dbm = 10 * math.log10(core_pout * 1e3)
    except KeyError as missing:
        raise ValueError(f"the core run did not measure {missing}") from None

    # Solve the model at the differential drive's half-period duty
    ron, peak, result = predict(stack["volts_on"], stack["amps_on"], stack["volts_off"], stack["charge"],
                                impedances, shares, r_dc, vdd, DUTY)
    print(f"model: Ron {ron:.3f} ohm at {peak * 1e3:.1f} mA, Cavg {result.c_avg * 1e12:.3f} pF, "
          f"duty {DUTY}, r_dc {r_dc:.3f} ohm (schematic passives, extracted stack)")
    for harmonic in range(1, HARMONICS + 1):
        z = impedances[harmonic]
        print(f"model: Z{harmonic} {z.real:.2f}{z.imag:+.2f}j ohm, load share {shares[harmonic]:.3f}")
    print("model: figures named core_ are the extracted core's, the rest the model's")
    return {
        "ron_ohm": ron, "cavg_pf": result.c_avg * 1e12, "core_duty": core_duty,
        "pout_dbm": 10 * math.log10(2 * result.p_out * 1e3), "eff_pct": 100 * result.efficiency,
        "von_v": result.v_on, "vpeak_v": result.v_peak,
        "vlv_peak_v": mid_voltage(stack["ramp"], stack["mid"], result.v_peak),
        "core_pout_dbm": core_pout_dbm, "core_eff_pct": core_eff,
        "core_von_v": core["onp"], "core_vpeak_v": core["dpk"], "core_vlv_peak_v": core["mpk"],
        "core_ipa_ma": -1e3 * core["ipa"],
        "eff_error_pts": abs(100 * result.efficiency - core_eff),
    }


def sweep(folder, header, netlist, vdd):
    """The model's output power, efficiency and turn-on voltage over VDD_PA, over the code and with a 3f0 short."""
    decks = {f"stack{code}": stack_deck(header, netlist, code) for code in range(16)}
    decks["network"] = network_deck(header, netlist)
    simulate_all(folder, decks)
    impedances, shares, r_dc = network(folder / "network")
    figures = {}

    # Step VDD_PA at the stored code, then the code at the corner's VDD_PA, then the stored
    # code with an ideal short at 3f0 in place of the network's own impedance there
    shorted = impedances | {3: 0j}
    points = [(f"vdd{round(1000 * supply)}", CODE, supply, impedances) for supply in SWEEP_SUPPLIES]
    points += [(f"code{code}", code, vdd, impedances) for code in range(16)]
    points += [("short3f0", CODE, vdd, shorted)]
    for label, code, supply, network_seen in points:
        stack = stack_inputs(folder / f"stack{code}")
        try:
            _, _, result = predict(stack["volts_on"], stack["amps_on"], stack["volts_off"], stack["charge"],
                                   network_seen, shares, r_dc, supply, DUTY)
        except ValueError as error:
            print(f"model: {label} has no solution: {error}", flush=True)
            figures[f"{label}_solved"] = 0
            continue
        figures |= {f"{label}_solved": 1, f"{label}_pout_dbm": 10 * math.log10(2 * result.p_out * 1e3),
                    f"{label}_eff_pct": 100 * result.efficiency, f"{label}_von_v": result.v_on}
    figures["solved_points"] = sum(value for name, value in figures.items() if name.endswith("_solved"))
    return figures


def main():
    folder, header, netlist = ngspice.command_bench("model", ROOT / "build" / "model_bench")
    vdd = float(os.environ["SIGNOFF_VDD"])
    mode = sys.argv[1] if len(sys.argv) > 1 else "bench"
    if mode not in ("bench", "sweep"):
        sys.exit(f"model: the mode is bench or sweep, not {mode!r}")
    print(f"model: {mode} at {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)
    ngspice.print_figures("model", lambda: (bench if mode == "bench" else sweep)(folder, header, netlist, vdd))


if __name__ == "__main__":
    main()
