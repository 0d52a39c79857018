"""Trim sweep: every code forced through CODE_IN, then a search, in one run."""

import os
import sys
from pathlib import Path

from efpa import ngspice

ROOT = ngspice.ROOT
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
F0 = 2.4e9
CODES = 16
SWEEP_START_NS = 10.0
CODE_NS = 8.0
SEARCH_EDGE_NS = 142.5
SEARCH_CYCLES = 8
CLOCK_NS = 5.0
STOP_NS = 183.0


def sweep_edge(code):
    """TRIM_CLK rising edge that loads a code during the sweep."""
    return SWEEP_START_NS + CODE_NS * code


def decision_changes(decisions):
    """How often the detector's decision flips along the code order."""
    if len(decisions) < 2 or any(value not in (0, 1) for value in decisions):
        raise ValueError(f"decisions must be two or more values of 0 or 1, got {decisions!r}")
    return sum(first != second for first, second in zip(decisions, decisions[1:]))


def best_code(turn_on):
    """Code whose turn-on voltage has the smallest magnitude; the lower code wins a tie."""
    if not turn_on:
        raise ValueError("no turn-on voltages")
    return min(range(len(turn_on)), key=lambda code: (abs(turn_on[code]), code))


def code_error(searched, turn_on):
    """Distance in codes from the searched code to the best code of the sweep."""
    if searched not in range(len(turn_on)):
        raise ValueError(f"searched code {searched!r} is outside 0 to {len(turn_on) - 1}")
    return abs(searched - best_code(turn_on))


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}n {level}" for time, level in points) + ")"


def _clock():
    """Tester clock: one edge a code during the sweep, then 200 MHz for the search."""
    points = [(0.0, 0)]
    edges = [sweep_edge(code) for code in range(CODES)]
    edges += [SEARCH_EDGE_NS + CLOCK_NS * cycle for cycle in range(SEARCH_CYCLES + 2)]
    for edge in edges:
        width = CODE_NS / 2 if edge < SEARCH_EDGE_NS else CLOCK_NS / 2
        points += [(edge, 0), (edge + 0.05, "{vdrv}"), (edge + width, "{vdrv}"), (edge + width + 0.05, 0)]
    return _pwl(points)


def _code_inputs():
    """CODE_IN steps one code ahead of each sweep edge."""
    lines = []
    for bit in range(4):
        points, level = [(0.0, 0)], 0
        for code in range(CODES):
            new = (code >> bit) & 1
            if new != level:
                change = sweep_edge(code) - CODE_NS / 2
                points += [(change, "{vdrv}" if level else 0), (change + 0.05, "{vdrv}" if new else 0)]
                level = new
        lines.append(f"vci{bit} ci{bit}_src 0 {_pwl(points)}")
        lines.append(f"rci{bit} ci{bit}_src code_in{bit} 100")
    return lines


def _strobes():
    """Tester strobe for each code, 7.5 ns after the code is loaded."""
    points = [(0.0, 0)]
    for code in range(CODES):
        start = sweep_edge(code) + 7.5
        points += [(start, 0), (start + 0.05, "{vdrv}"), (start + 2.0, "{vdrv}"), (start + 2.05, 0)]
    return _pwl(points)


def deck(header, netlist, folder):
    """The sweep deck, with the compiled logic linked into the run folder."""
    wrapper = ngspice.logic_wrapper(folder)
    period = 1 / F0 * 1e9

    # Release CODE_LOAD, then raise TRIM_START, ahead of the first search edge
    release, start = SEARCH_EDGE_NS - 2.5, SEARCH_EDGE_NS - 1.5
    lines = [
        f"efpa trim sweep: {CODES} forced codes, then a search, {STOP_NS:g} ns simulated",
        f".include {header}",
        f".include {netlist}",
        f".include {Path(os.environ['PDK_ROOT'], STDCELL)}",
        f".include {ROOT / 'spice' / 'efpa_driver.sp'}",
        f".include {ROOT / 'spice' / 'efpa_core.sp'}",
        f".include {ROOT / 'spice' / 'passives' / 'efpa_tank.sp'}",
        f".include {ROOT / 'spice' / 'passives' / 'efpa_balun.sp'}",
        wrapper,
        (ROOT / "benches" / "efpa_pa_fixture.inc").read_text(),
        f"vck ck_src 0 {_clock()}",
        "rck ck_src trim_clk 100",
        f"vst st_src 0 {_pwl([(0, 0), (start, 0), (start + 0.05, '{vdrv}'), (start + CLOCK_NS, '{vdrv}'), (start + CLOCK_NS + 0.05, 0)])}",
        "rst st_src trim_start 100",
        f"vcl cl_src 0 {_pwl([(0, '{vdrv}'), (release, '{vdrv}'), (release + 0.05, 0)])}",
        "rcl cl_src code_load 100",
        *_code_inputs(),
        f"vtp tp_src 0 {_strobes()}",
        "rtp tp_src tester_strobe 100",
        "* detector strobe from the logic or the tester",
        "xor strobe_det sar_strobe tester_strobe vdd_drv 0 sg13g2_or2_1",
        ".save v(drain_p) v(drain_n) v(xdut.gate_p) v(xdut.gate_n) v(vt) v(comp) v(code3) v(code2) v(code1) v(code0) v(trim_done)",
        f".tran 1p {STOP_NS:g}n",
    ]
    for code in range(CODES):
        late = sweep_edge(code) + 7.5 - 2 * period
        for side in "pn":
            lines.append(f".meas tran von_{side}{code} find v(drain_{side}) when v(xdut.gate_{side})=v(vt) rise=1 td={late:.4f}n")
        lines.append(f".meas tran comp{code} find v(comp) at={sweep_edge(code) + 9.4:.4f}n")
    end = SEARCH_EDGE_NS + CLOCK_NS * SEARCH_CYCLES + 0.3
    for bit in range(4):
        lines.append(f".meas tran code{bit}_v find v(code{bit}) at={end:.4f}n")
    lines.append(f".meas tran done_v find v(trim_done) at={end:.4f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def figures(values, vdrv):
    """Sweep figures from the measured values of one run."""
    try:
        turn_on = [max(values[f"von_p{code}"], values[f"von_n{code}"], key=abs) for code in range(CODES)]
        decisions = [int(values[f"comp{code}"] > vdrv / 2) for code in range(CODES)]
        searched = sum(int(values[f"code{bit}_v"] > vdrv / 2) << bit for bit in range(4))
        done = values["done_v"] > vdrv / 2
    except KeyError as missing:
        raise ValueError(f"the sweep did not measure {missing}") from None
    if not done:
        raise ValueError("the search did not finish (TRIM_DONE low)")
    result = {"code_error": code_error(searched, turn_on), "decision_changes": decision_changes(decisions),
              "searched_code": searched, "best_code": best_code(turn_on)}
    result |= {f"von_code{code}_v": turn_on[code] for code in range(CODES)}
    result |= {f"comp_code{code}": decisions[code] for code in range(CODES)}
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim_sweep"))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("trim_sweep: run it as a signoff command bench, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST")
    if not ngspice.COMPILED_LOGIC.is_file():
        sys.exit(f"trim_sweep: {ngspice.COMPILED_LOGIC} is missing; run make logic")
    print(f"trim_sweep: {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)
    log = ngspice.run(deck(header, netlist, folder), folder, "trim_sweep")
    values = ngspice.values(log)
    vdrv = float(os.environ["SIGNOFF_VDRV"])
    for name, value in figures(values, vdrv).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
