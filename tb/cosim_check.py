"""Trim logic co-simulation check."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from efpa import ngspice  # noqa: E402

DECK = ROOT / "tests" / "cases" / "cosim_check.sp"
WRAPPER = ngspice.LOGIC_WRAPPER
COMPILED = ngspice.COMPILED_LOGIC
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SIMULATED_NS = 60.0
PERIOD_NS = 5.0
START_EDGE_NS = 17.5

# Name, expected value, tolerance
EXPECTED = [
    ("code", 10, 0),
    ("done", 1, 0),
    ("fault", 0, 0),
    ("settle_ns", 7.5, 0.1),
    ("strobe_ns", START_EDGE_NS + 7.5, 0.5),
]


def prepare(folder):
    """Write the deck into the run folder, with the compiled RTL linked beside it."""
    if not COMPILED.is_file():
        raise SystemExit(f"{COMPILED.relative_to(ROOT)} is missing: run `make logic` first")
    (folder / WRAPPER.name).write_text(ngspice.logic_wrapper(folder))

    # Add the corner, the standard cells and run statistics
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace(f"$ROOT/benches/{WRAPPER.name}", WRAPPER.name)
    cells = Path(os.environ["PDK_ROOT"], STDCELL)
    return f"{title}\n{ngspice.header('tt')}.include {cells}\n.options acct\n{body}"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "cosim_check").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"cosim check: {DECK.relative_to(ROOT)} at tt in {folder}")

    deck = prepare(folder)
    try:
        log = ngspice.run(deck, folder, "cosim_check")
    except ngspice.SimulationError as error:
        print(f"cosim check: {error}")
        return 1
    found = ngspice.values(log)

    # Compare results
    failed = 0
    for name, expected, tolerance in EXPECTED:
        value = found.get(name)
        good = value is not None and abs(value - expected) <= tolerance
        failed += not good
        print(f"  {name:10s} {value!s:>10}  expected {expected} +- {tolerance}  {'ok' if good else 'FAIL'}")
    done_ns = found.get("done_ns")
    latest = START_EDGE_NS + 10 * PERIOD_NS
    good = done_ns is not None and done_ns <= latest
    failed += not good
    print(f"  {'done_ns':10s} {done_ns!s:>10}  expected at most {latest}  {'ok' if good else 'FAIL'}")

    # Report the cost of the transient
    analysis = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    if analysis and points:
        seconds = float(analysis[1])
        print(f"cosim check: {seconds:.2f} s of transient for {SIMULATED_NS:.0f} ns, "
              f"{1000 * seconds / SIMULATED_NS:.1f} ms per simulated ns, {points[1]} time points")

    print(f"cosim check: {'FAIL' if failed else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
