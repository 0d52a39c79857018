"""Trim sweep: every code forced through CODE_IN in parallel parts, and a search run."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from efpa import ngspice

ROOT = ngspice.ROOT
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
F0 = 2.4e9
CODES = 16
PARTS = 2
SWEEP_START_NS = 10.0
CODE_NS = 6.0
# The sweep holds each code 5.5 ns before its strobe, 2 ns less than the search. The previous
# strobe isolates the hold for its first 1 ns, and the hold tracks 20% of the sample a cycle, so
# it is within about 9% of a code step at the strobe, under 1 mV at the hold. The first code of
# a part has the 10 ns start on top.
HOLD_NS = CODE_NS - 0.5
STROBE_WIDTH_NS = 1.5
COMP_READ_NS = 1.4
SEARCH_EDGE_NS = 17.5
SEARCH_CYCLES = 8
CLOCK_NS = 5.0
SWEEP_STOP_NS = SWEEP_START_NS + CODE_NS * CODES // PARTS + 2.0
SEARCH_STOP_NS = SEARCH_EDGE_NS + CLOCK_NS * SEARCH_CYCLES + 0.5


def sweep_edge(slot):
    """TRIM_CLK rising edge that loads the code of one slot of a sweep part."""
    return SWEEP_START_NS + CODE_NS * slot


def parts():
    """The codes of each sweep part, run side by side."""
    size = CODES // PARTS
    return [list(range(first, first + size)) for first in range(0, CODES, size)]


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


def _clock(edges, width):
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge, 0), (edge + 0.05, "{vdrv}"), (edge + width, "{vdrv}"), (edge + width + 0.05, 0)]
    return _pwl(points)


def _code_inputs(codes):
    """CODE_IN holds the first code from the start and steps half a slot ahead of each later edge."""
    lines = []
    for bit in range(4):
        level = (codes[0] >> bit) & 1
        points = [(0.0, "{vdrv}" if level else 0)]
        for slot, code in enumerate(codes[1:], start=1):
            new = (code >> bit) & 1
            if new != level:
                change = sweep_edge(slot) - CODE_NS / 2
                points += [(change, "{vdrv}" if level else 0), (change + 0.05, "{vdrv}" if new else 0)]
                level = new
        lines.append(f"vci{bit} ci{bit}_src 0 {_pwl(points)}")
        lines.append(f"rci{bit} ci{bit}_src code_in{bit} 100")
    return lines


def _strobes(count):
    """Tester strobe for each slot, HOLD_NS after its code is loaded."""
    points = [(0.0, 0)]
    for slot in range(count):
        start = sweep_edge(slot) + HOLD_NS
        end = start + STROBE_WIDTH_NS
        points += [(start, 0), (start + 0.05, "{vdrv}"), (end, "{vdrv}"), (end + 0.05, 0)]
    return _pwl(points)


def deck(header, netlist, folder, codes=None):
    """One run: the codes forced one after another, or with codes None, a search from reset."""
    wrapper = ngspice.logic_wrapper(folder)
    period = 1 / F0 * 1e9
    stop = SWEEP_STOP_NS if codes else SEARCH_STOP_NS
    title = f"codes {codes[0]} to {codes[-1]} forced" if codes else "a search from reset"
    lines = [
        f"efpa trim sweep: {title}, {stop:g} ns simulated",
        f".include {header}",
        f".include {netlist}",
        f".include {Path(os.environ['PDK_ROOT'], STDCELL)}",
        f".include {ROOT / 'spice' / 'efpa_driver.sp'}",
        f".include {ROOT / 'spice' / 'efpa_core.sp'}",
        f".include {ROOT / 'spice' / 'passives' / 'efpa_tank.sp'}",
        f".include {ROOT / 'spice' / 'passives' / 'efpa_balun.sp'}",
        wrapper,
        ngspice.pa_fixture(),
        "* detector strobe from the logic or the tester",
        "xor strobe_det sar_strobe tester_strobe vdd_drv 0 sg13g2_or2_1",
        "rtp tp_src tester_strobe 100",
        "rck ck_src trim_clk 100",
        "rst st_src trim_start 100",
        "rcl cl_src code_load 100",
    ]
    if codes:
        lines += [
            f"vck ck_src 0 {_clock([sweep_edge(slot) for slot in range(len(codes))], CODE_NS / 2)}",
            "vst st_src 0 0",
            "vcl cl_src 0 {vdrv}",
            *_code_inputs(codes),
            f"vtp tp_src 0 {_strobes(len(codes))}",
            ".save v(drain_p) v(drain_n) v(xdut.gate_p) v(xdut.gate_n) v(vt) v(comp)",
        ]
        for slot, code in enumerate(codes):
            late = sweep_edge(slot) + HOLD_NS - 2 * period
            for side in "pn":
                lines.append(f".meas tran von_{side}{code} find v(drain_{side}) when v(xdut.gate_{side})=v(vt) "
                             f"rise=1 td={late:.4f}n")
            lines.append(f".meas tran comp{code} find v(comp) at={sweep_edge(slot) + HOLD_NS + COMP_READ_NS:.4f}n")
    else:
        # Run the clock from reset, so that RF_OK has passed the logic's synchroniser, and
        # raise TRIM_START for one clock ahead of the search edge
        start = SEARCH_EDGE_NS - 1.5
        edges = [2.5 + CLOCK_NS * cycle for cycle in range(int((SEARCH_STOP_NS - 2.5) / CLOCK_NS) + 1)]
        lines += [
            f"vck ck_src 0 {_clock(edges, CLOCK_NS / 2)}",
            f"vst st_src 0 {_pwl([(0, 0), (start, 0), (start + 0.05, '{vdrv}'), (start + CLOCK_NS, '{vdrv}'), (start + CLOCK_NS + 0.05, 0)])}",
            "vcl cl_src 0 0",
            *(f"vci{bit} code_in{bit} 0 0" for bit in range(4)),
            "vtp tp_src 0 0",
            ".save v(code3) v(code2) v(code1) v(code0) v(trim_done)",
        ]
        end = SEARCH_EDGE_NS + CLOCK_NS * SEARCH_CYCLES + 0.3
        lines += [f".meas tran code{bit}_v find v(code{bit}) at={end:.4f}n" for bit in range(4)]
        lines.append(f".meas tran done_v find v(trim_done) at={end:.4f}n")
    lines += [f".tran 1p {stop:g}n", ".end"]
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
    folder, header, netlist = ngspice.command_bench("trim_sweep", ROOT / "build" / "trim_sweep")
    if not ngspice.COMPILED_LOGIC.is_file():
        sys.exit(f"trim_sweep: {ngspice.COMPILED_LOGIC} is missing; run make logic")
    runs = {f"part{index}": codes for index, codes in enumerate(parts())} | {"search": None}
    print(f"trim_sweep: {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}, {len(runs)} runs side by side", flush=True)

    # Run each part in its own folder, one ngspice thread each
    def simulate(name):
        part_folder = folder / name
        part_folder.mkdir(parents=True, exist_ok=True)
        log = ngspice.run(deck(header, netlist, part_folder, runs[name]), part_folder, "trim_sweep")
        print(f"trim_sweep: {name} done", flush=True)
        return ngspice.values(log)

    values = {}
    with ThreadPoolExecutor(len(runs)) as pool:
        for found in pool.map(simulate, runs):
            values |= found
    vdrv = float(os.environ["SIGNOFF_VDRV"])
    for name, value in figures(values, vdrv).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
