"""Power stage study: the switch pair with its network, gates from a pulse source."""

import math
from dataclasses import dataclass, asdict

from efpa import ngspice

F0 = 2.4e9
OMEGA = 2 * math.pi * F0
PERIOD_NS = 1e9 / F0
Q_INDUCTOR = 10
K_BALUN = 0.8
DC_BLOCK = 3.76e-12
LOAD = 50.0
FINGER_UM = 10
SETTLE_CYCLES = 24
WINDOW_CYCLES = 8
# Ratio of the driver chain's supply power to the gate charge power (Qg*VDD_DRV*f) that
# this study measures, from the first cut at tt: 49 mW against 9.2 mW. The study
# estimates the driver with it.
CHAIN_OVERHEAD = 5.35
DETECTOR_AND_LOGIC_MW = 1.0


@dataclass(frozen=True)
class Stage:
    """One operating point, per side unless named differential."""
    lv_um: float = 640.0
    hv_um: float = 2000.0
    vcas: float = 2.5
    tank_pf: float = 0.65          # drain capacitance that the tank opens at 2f0
    load_ohm: float = 17.0         # differential resistance at the balun input
    load_x_ohm: float = -14.0      # differential reactance at the balun input
    shunt_pf: float = 0.0          # capacitance added at each drain (bank, detector)
    mid_pf: float = 0.0            # capacitance added at each mid node
    boost_pf: float = 0.0          # cascode gate coupling capacitance
    boost_from: str = "gate"       # "gate": own switch gate; "cross": the other side's drain
    bias_kohm: float = 2.0         # cascode gate DC feed from VCAS when coupled
    edge_ps: float = 35.0
    gate_ohm: float = 2.0


def tank(drain_capacitance, x=0.15):
    """L1, L2, C2 of the three-element tank: open at 2f0 with the drain capacitance, short at 3f0.

    x is w0^2*L2*C2. L1 = L2/(9x-1) shorts 3f0, and the 2f0 reactance
    2*w0*L2*(1/(9x-1) + 1/(1-4x)) resonates the drain capacitance.
    """
    if drain_capacitance <= 0:
        raise ValueError(f"drain capacitance must be positive, not {drain_capacitance!r}")
    ratio = 1 / (9 * x - 1) + 1 / (1 - 4 * x)
    l2 = 1 / (4 * OMEGA ** 2 * ratio * drain_capacitance)
    return l2 / (9 * x - 1), l2, x / (OMEGA ** 2 * l2)


def balun_input(primary, secondary, output_c):
    """Differential input impedance of the coupled-inductor balun at f0 into 50 ohm."""
    zp = 1j * OMEGA * primary * (1 - 1j / Q_INDUCTOR)
    zs = 1j * OMEGA * secondary * (1 - 1j / Q_INDUCTOR)
    zl = 1 / (1 / LOAD + 1j * OMEGA * output_c)
    mutual = K_BALUN * math.sqrt(primary * secondary)
    return zp + (OMEGA * mutual) ** 2 / (zs + zl) + 2 / (1j * OMEGA * DC_BLOCK)


def balun(resistance, reactance):
    """Primary, secondary and output capacitance that present R + jX differentially.

    The secondary is swept, and for each the primary and the output capacitance are
    solved by Newton steps; the solution with the highest pass efficiency is kept.
    """
    if resistance <= 0:
        raise ValueError(f"load resistance must be positive, not {resistance!r}")
    target = complex(resistance, reactance)
    best = None
    for secondary_nh in [0.4 + 0.1 * step for step in range(40)]:
        primary, output_c = 1.4e-9, 1.6e-12
        for _ in range(60):
            error = balun_input(primary, secondary_nh * 1e-9, output_c) - target
            if abs(error) < 1e-6:
                break
            dp = (balun_input(primary + 1e-12, secondary_nh * 1e-9, output_c) - error - target) / 1e-12
            dc = (balun_input(primary, secondary_nh * 1e-9, output_c + 1e-15) - error - target) / 1e-15
            det = dp.real * dc.imag - dc.real * dp.imag
            if det == 0:
                break
            step_p = (error.real * dc.imag - dc.real * error.imag) / det
            step_c = (dp.real * error.imag - error.real * dp.imag) / det
            primary = max(primary - step_p, 0.05e-9)
            output_c = max(output_c - step_c, 0.0)
        if abs(balun_input(primary, secondary_nh * 1e-9, output_c) - target) > 1e-3 * abs(target):
            continue
        passed = pass_efficiency(primary, secondary_nh * 1e-9, output_c)
        if best is None or passed > best[0]:
            best = (passed, primary, secondary_nh * 1e-9, output_c)
    if best is None:
        raise ValueError(f"no balun presents {target} ohm")
    return best[1:]


def pass_efficiency(primary, secondary, output_c):
    """Share of the input power that reaches the 50 ohm load."""
    zs = 1j * OMEGA * secondary * (1 - 1j / Q_INDUCTOR)
    zl = 1 / (1 / LOAD + 1j * OMEGA * output_c)
    mutual = K_BALUN * math.sqrt(primary * secondary)
    current_ratio = abs(1j * OMEGA * mutual / (zs + zl))
    return current_ratio ** 2 * zl.real / balun_input(primary, secondary, output_c).real


def threshold_current(width_um):
    """Constant-current threshold bias of the lv device, 100 nA x W/L."""
    return 100e-9 * width_um / 0.13


def deck(stage, corner):
    """The power stage deck at one corner (a corner name or table)."""
    l1, l2, c2 = tank(stage.tank_pf * 1e-12)
    primary, secondary, output_c = balun(stage.load_ohm, stage.load_x_ohm)
    # One 10 um finger repeated by m, as the layout is extracted: the kit's models put
    # their gate resistance once on an instance, whatever its finger count.
    lv_fingers = max(1, round(stage.lv_um / FINGER_UM))
    hv_fingers = max(1, round(stage.hv_um / FINGER_UM))
    stop = (SETTLE_CYCLES + WINDOW_CYCLES) * PERIOD_NS
    start = SETTLE_CYCLES * PERIOD_NS
    edge = stage.edge_ps * 1e-3
    high = PERIOD_NS / 2 - edge
    lines = [
        f"efpa power stage study, {stop:.2f} ns",
        ngspice.header(corner),
        f".param f0={F0}",
        "vpa vdd_pa 0 {vdd}",
        f"vcs vcas_src 0 {stage.vcas}",
        "rcs vcas_src vcas 5",
        f"vgp gp_src 0 pulse(0 {{vdrv}} 0 {edge}n {edge}n {high}n {PERIOD_NS}n)",
        f"vgn gn_src 0 pulse(0 {{vdrv}} {PERIOD_NS / 2}n {edge}n {edge}n {high}n {PERIOD_NS}n)",
        f"rgp gp_src gate_p {stage.gate_ohm}",
        f"rgn gn_src gate_n {stage.gate_ohm}",
    ]
    for side, other in (("p", "n"), ("n", "p")):
        cascode_gate = "vcas"
        if stage.boost_pf > 0:
            cascode_gate = f"cg_{side}"
            source = f"gate_{side}" if stage.boost_from == "gate" else f"drain_{other}"
            lines += [f"cb{side} {source} cg_{side} {stage.boost_pf}p",
                      f"rb{side} vcas cg_{side} {stage.bias_kohm}k"]
        lines += [
            f"xl{side} mid_{side} gate_{side} 0 0 sg13_lv_nmos w={FINGER_UM}u l=0.13u ng=1 m={lv_fingers}",
            f"xh{side} drain_{side} {cascode_gate} mid_{side} 0 sg13_hv_nmos w={FINGER_UM}u l=0.45u ng=1 m={hv_fingers}",
            f"l1{side} vdd_pa t1{side} {l1}",
            f"r1{side} t1{side} t2{side} {OMEGA * l1 / Q_INDUCTOR}",
            f"l2{side} t2{side} t3{side} {l2}",
            f"r2{side} t3{side} drain_{side} {OMEGA * l2 / Q_INDUCTOR}",
            f"c2{side} t2{side} drain_{side} {c2}",
            f"cb{side}dc drain_{side} in{side} {DC_BLOCK}",
            f"rr{side} in{side} 0 1meg",
        ]
        if stage.shunt_pf > 0:
            lines.append(f"cs{side} drain_{side} 0 {stage.shunt_pf}p")
        if stage.mid_pf > 0:
            lines.append(f"cm{side} mid_{side} 0 {stage.mid_pf}p")
    lines += [
        f"lpri inp pri {primary}",
        f"rpri pri inn {OMEGA * primary / Q_INDUCTOR}",
        f"lsec out sec {secondary}",
        f"rsec sec 0 {OMEGA * secondary / Q_INDUCTOR}",
        f"kbal lpri lsec {K_BALUN}",
        f"cout out 0 {output_c}",
        f"rload out 0 {LOAD}",
        f"xvt vt vt 0 0 sg13_lv_nmos w={FINGER_UM}u l=0.13u ng=1 m={lv_fingers}",
        f"ivt 0 vt {threshold_current(stage.lv_um)}",
        "bc1 oc1 0 v=v(out)*cos(2*pi*f0*time)",
        "bs1 os1 0 v=v(out)*sin(2*pi*f0*time)",
        "bpg pg 0 v=max(-i(vgp),0)+max(-i(vgn),0)",
        f".tran 1p {stop:.4f}n 0 2p",
        f".meas tran ic1 integ v(oc1) from={start:.4f}n to={stop:.4f}n",
        f".meas tran is1 integ v(os1) from={start:.4f}n to={stop:.4f}n",
        f".meas tran ipa avg i(vpa) from={start:.4f}n to={stop:.4f}n",
        f".meas tran pgate avg v(pg) from={start:.4f}n to={stop:.4f}n",
        f".meas tran dpk_p max v(drain_p) from={start:.4f}n to={stop:.4f}n",
        f".meas tran dpk_n max v(drain_n) from={start:.4f}n to={stop:.4f}n",
        f".meas tran mpk_p max v(mid_p) from={start:.4f}n to={stop:.4f}n",
        f".meas tran mpk_n max v(mid_n) from={start:.4f}n to={stop:.4f}n",
        f".meas tran vt_v avg v(vt) from={start:.4f}n to={stop:.4f}n",
    ]
    for side in "pn":
        for cycle in range(1, 5):
            lines.append(f".meas tran on_{side}{cycle} find v(drain_{side}) when v(gate_{side})=v(vt) "
                         f"rise={cycle} td={start:.4f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def figures(values, vdd, vdrv):
    """Study figures from the measured values of one run."""
    window = WINDOW_CYCLES * PERIOD_NS * 1e-9
    pout = ((2 * values["ic1"] / window) ** 2 + (2 * values["is1"] / window) ** 2) / (2 * LOAD)
    pdc = -values["ipa"] * vdd
    turn_on = [values[f"on_{side}{cycle}"] for side in "pn" for cycle in range(1, 5)]
    # An inverter takes the gate charge from its supply, so count the charge at VDD_DRV
    gate_mw = values["pgate"] * vdrv * 1e3
    driver_mw = CHAIN_OVERHEAD * gate_mw
    return {
        "pout_dbm": 10 * math.log10(max(pout, 1e-12) * 1e3),
        "eff_pct": 100 * pout / pdc,
        "von_v": max(turn_on, key=abs),
        "von_pct": 100 * max(abs(value) for value in turn_on) / vdd,
        "vdrain_peak_v": max(values["dpk_p"], values["dpk_n"]),
        "vlv_peak_v": max(values["mpk_p"], values["mpk_n"]),
        "pdc_mw": pdc * 1e3,
        "gate_mw": gate_mw,
        "ptotal_est_mw": pdc * 1e3 + driver_mw + DETECTOR_AND_LOGIC_MW,
    }


def run(stage, corner, folder):
    """Simulate one operating point at one corner and return its figures."""
    table = ngspice.corners()[corner] if isinstance(corner, str) else corner
    log = ngspice.run(deck(stage, table), folder, "stage")
    values = ngspice.values(log)
    missing = [name for name in ("ic1", "is1", "ipa", "pgate", "dpk_p", "mpk_p") if name not in values]
    if missing:
        raise ngspice.SimulationError(f"stage run in {folder} did not measure {missing}")
    return figures(values, table["vdd"], table["params"]["vdrv"]) | {"corner": table["name"]} | asdict(stage)
