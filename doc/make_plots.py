"""Plots for the README from the last signoff run."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "efpa" / "spec"
STUDIES = ROOT / "build" / "attempts"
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


def study(number, name):
    """Rows of one attempt's study, with numbers as floats."""
    path = STUDIES / f"attempt_{number}" / name
    if not path.is_file():
        raise SystemExit(f"make_plots: {path} is missing; run make attempt-{number} first")
    rows = list(csv.DictReader(open(path)))
    for row in rows:
        for key, value in row.items():
            try:
                row[key] = float(value)
            except ValueError:
                pass
    return rows


def attempts():
    """Turn-on voltage against output power at tt for every point of the three attempts."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    styles = {1: ("first cut", "k", "*", 80), 2: ("attempt 2, DC-biased", "tab:blue", "o", 6),
              3: ("attempt 3, boosted gate", "tab:orange", "^", 6)}
    for number, (label, colour, marker, size) in styles.items():
        rows = study(number, "tt.csv")
        axes[0].scatter([row["pout_dbm"] for row in rows], [row["von_pct"] for row in rows], s=size, c=colour,
                        marker=marker, label=label, alpha=0.6)
        axes[1].scatter([row["eff_pct"] for row in rows], [row["von_pct"] for row in rows], s=size, c=colour,
                        marker=marker, alpha=0.6)
    for axis in axes:
        axis.axhline(15, color="tab:red", linewidth=0.8)
        axis.grid(alpha=0.3)
    axes[0].axvline(13, color="tab:red", linewidth=0.8)
    axes[1].axvline(30, color="tab:red", linewidth=0.8)
    axes[0].set_xlabel("output power at tt (dBm)")
    axes[1].set_xlabel("drain efficiency at tt (%)")
    axes[0].set_ylabel("turn-on voltage (% of VDD_PA)")
    axes[0].set_ylim(0, 200)
    axes[0].set_xlim(-10, 20)
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle("Switch studies, kit transistors with pulse gates (red: the limits)", fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc" / "attempts" / "zvs_tradeoff.png"
    figure.savefig(out)
    print(f"make_plots: wrote {out.relative_to(ROOT)}")


def main():
    if sys.argv[1:] == ["attempts"]:
        return attempts()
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
