"""Plots for the README from the last signoff run."""

import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from efpa import model_bench  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "efpa" / "spec"
RECORDS = ROOT / "build" / "signoff" / "efpa_model_sweep" / "spec" / "model_sweep"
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


def logged(path, pattern):
    """Figures of one command log as floats, by the pattern's two groups."""
    if not path.is_file():
        raise SystemExit(f"make_plots: {path} is missing")
    return {key: float(value) for key, value in re.findall(pattern, path.read_text())}


def waveforms():
    """Drain, mid node and gate at tt from the model bench's core run, with the model's drain."""
    folder = RUNS / "model" / "tt"
    path = folder / "core" / "core_waves.txt"
    if not path.is_file():
        raise SystemExit(f"make_plots: {path} is missing; run signoff run signoff/efpa.toml first")
    time, (drain_p, drain_n, gate_p, gate_n, mid_p) = model_bench.read_columns(path, 5)
    inputs = json.loads((folder / "model_inputs.json").read_text())
    impedances = {int(n): complex(*z) for n, z in inputs["impedances"].items()}
    shares = {int(n): share for n, share in inputs["shares"].items()}
    _, _, found = model_bench.predict(np.array(inputs["volts_on"]), np.array(inputs["amps_on"]),
                                      np.array(inputs["volts_off"]), np.array(inputs["charge"]), impedances,
                                      shares, inputs["r_dc"], inputs["vdd"], inputs["duty"])

    # Show the last three periods, with the model's turn-on placed at the gate's first 50% rise
    period = 1 / inputs["f0"]
    start = time[-1] - 3 * period
    window = time >= start
    half = 0.5 * gate_p[window].max()
    rising = np.flatnonzero((gate_p[:-1] < half) & (gate_p[1:] >= half) & (time[:-1] >= start))
    if not rising.size:
        raise SystemExit("make_plots: the core's gate does not rise in the last three periods")
    first_on = time[rising[0]]
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    shown = 1e9 * (time[window] - start)
    axes.plot(shown, drain_p[window], label="DRAIN_P", color="tab:blue")
    axes.plot(shown, drain_n[window], label="DRAIN_N", color="tab:cyan", linewidth=0.8)
    axes.plot(shown, mid_p[window], label="mid node, P", color="tab:green", linewidth=0.8)
    axes.plot(shown, gate_p[window], label="GATE_P", color="tab:orange", linewidth=0.8)
    solved = found.solution
    for cycle in range(-1, 3):
        axes.plot(1e9 * (solved.t + cycle * period + first_on - start), solved.v, color="k", linewidth=0.8,
                  linestyle="--", label="model drain" if cycle == 0 else None)
    axes.set_xlim(0, 3e9 * period)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("tt, code 0: extracted core (solid), model (dashed, turn-on at the gate's 50% rise)", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    save(figure, "waveforms_tt.png")


def supply_sweep():
    """The model's output power and drain efficiency over VDD_PA at each corner."""
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for corner in CORNERS:
        found = logged(RECORDS / corner / "command.log", r"(?m)^vdd(\d+_(?:pout_dbm|eff_pct)) = (\S+)$")
        supplies = sorted({int(key.split("_")[0]) for key in found})
        if not supplies:
            raise SystemExit(f"make_plots: no supply points in the {corner} record")
        axes[0].plot([s / 1000 for s in supplies], [found[f"{s}_pout_dbm"] for s in supplies], marker="o",
                     markersize=3, label=corner)
        axes[1].plot([s / 1000 for s in supplies], [found[f"{s}_eff_pct"] for s in supplies], marker="o",
                     markersize=3, label=corner)
    axes[0].axhline(13, color="tab:red", linewidth=0.8)
    axes[1].axhline(30, color="tab:red", linewidth=0.8)
    axes[0].set_ylabel("output power (dBm)")
    axes[1].set_ylabel("drain efficiency (%)")
    for axis in axes:
        axis.set_xlabel("VDD_PA (V)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle("Model at code 0, from each corner's stack and passives (make model-records)", fontsize=9)
    figure.tight_layout()
    save(figure, "model_supply.png")
    record_table()


def record_table():
    """Write the model records as a table for the datasheet."""
    columns = [("vdd900", "0.90 V"), ("vdd950", "0.95 V"), ("vdd1000", "1.00 V"), ("code0", "code 0"),
               ("code8", "code 8"), ("code15", "code 15"), ("short3f0", "3f0 shorted")]
    header = ["Corner", *[name for _, name in columns]]
    lines = []
    for corner in CORNERS:
        found = logged(RECORDS / corner / "command.log", r"(?m)^(\w+) = (\S+)$")
        row = [corner]
        for label, _ in columns:
            if found.get(f"{label}_solved") == 1:
                row.append(f"{found[label + '_pout_dbm']:.2f} dBm, {found[label + '_eff_pct']:.1f}%")
            elif f"{label}_solved" in found:
                row.append("no solution")
            else:
                row.append("at another supply" if label.startswith("vdd") else "missing")
        lines.append(row)
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [".. Generated by doc/make_plots.py model-sweep from the make model-records run; do not edit.", "",
            rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)), rule]
    text += ["  ".join(value.ljust(width) for value, width in zip(line, widths)) for line in lines]
    out = ROOT / "doc" / "model_records.rst"
    out.write_text("\n".join(text + [rule, ""]))
    print(f"make_plots: wrote {out.relative_to(ROOT)}")


def save(figure, name):
    out = ROOT / "doc" / name
    figure.savefig(out)
    print(f"make_plots: wrote {out.relative_to(ROOT)}")


def main():
    if sys.argv[1:] == ["attempts"]:
        return attempts()
    if sys.argv[1:] == ["model-sweep"]:
        return supply_sweep()
    waveforms()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        axes.plot(range(16), sweep(corner), marker="o", markersize=3, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("drain at turn-on (V)")
    axes.set_title("trim_sweep, core extracted, every corner", fontsize=10)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = ROOT / "doc" / "trim_sweep.png"
    figure.savefig(out)
    print(f"make_plots: wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
