"""Plots for the README from the last signoff run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "efpa" / "spec"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def sweep(corner):
    """Turn-on voltage of each code from one corner's trim_sweep log."""
    log = RUNS / "trim_sweep" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"make_plots: {log} is missing; run signoff run signoff/efpa.toml first")
    found = dict(re.findall(r"(?m)^von_code(\d+)_v = (\S+)$", log.read_text()))
    if len(found) != 16:
        raise SystemExit(f"make_plots: {log} holds {len(found)} of 16 turn-on voltages")
    return [float(found[str(code)]) for code in range(16)]


def main():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        axes.plot(range(16), sweep(corner), marker="o", markersize=3, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("drain at turn-on (V)")
    axes.set_title("trim_sweep, schematic, every corner", fontsize=10)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = ROOT / "doc" / "trim_sweep.png"
    figure.savefig(out)
    print(f"make_plots: wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
