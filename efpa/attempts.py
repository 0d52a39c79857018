"""Switch studies behind the zero-voltage-switching attempts, run outside CI."""

import argparse
import csv
import itertools
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from efpa import ngspice, stage

ROOT = ngspice.ROOT
FIELDS = ["corner", "pout_dbm", "eff_pct", "von_v", "von_pct", "vdrain_peak_v", "vlv_peak_v", "pdc_mw",
          "gate_mw", "ptotal_est_mw", "lv_um", "hv_um", "vcas", "tank_pf", "load_ohm", "load_x_ohm",
          "shunt_pf", "mid_pf", "boost_pf", "boost_from", "bias_kohm", "edge_ps", "gate_ohm"]


def _one(job):
    index, point, corner, folder = job
    try:
        return stage.run(point, corner, Path(folder) / f"{index:05d}_{corner}")
    except (ngspice.SimulationError, ValueError, ZeroDivisionError) as error:
        print(f"  run {index} at {corner} failed: {error}", flush=True)
        return None


def sweep(points, corners, folder, workers):
    """Every point at every corner, one worker a run folder, one ngspice thread each."""
    jobs = [(index, point, corner, folder) for index, point in enumerate(points) for corner in corners]
    print(f"study: {len(jobs)} runs in {folder} on {workers} workers", flush=True)
    with ProcessPoolExecutor(workers) as pool:
        results = [row for row in pool.map(_one, jobs, chunksize=4) if row]
    print(f"study: {len(results)} of {len(jobs)} runs gave figures", flush=True)
    return results


def write(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    print(f"study: {len(rows)} rows in {path}", flush=True)


def log_uniform(generator, low, high):
    return low * (high / low) ** generator.random()


def first_cut():
    """Attempt 1: the first cut's switch, hv sized for current at VCAS 2.5 V."""
    return [stage.Stage()]


def stack(generator, hv, load, ratio, vcas, tank, reactance):
    """A DC-biased stack drawn from the ranges given, in a fixed order of draws."""
    width = log_uniform(generator, *hv)
    resistance = log_uniform(generator, *load)
    return stage.Stage(
        lv_um=round(width * generator.uniform(*ratio)), hv_um=round(width), vcas=round(generator.uniform(*vcas), 2),
        tank_pf=round(log_uniform(generator, *tank), 3), load_ohm=round(resistance, 1),
        load_x_ohm=round(resistance * generator.uniform(*reactance), 1))


def dc_biased(generator):
    """Attempt 2: a DC-biased stack at a VCAS that the lv drain limit allows, sized freely."""
    point = stack(generator, (300, 4000), (8, 80), (0.2, 0.6), (1.4, 1.9), (0.3, 3.0), (-2.5, 0.5))
    return replace(point, shunt_pf=round(generator.uniform(0, 0.6), 2),
                   mid_pf=round(generator.choice([0, 0, generator.uniform(0, 0.5)]), 2))


def boosted(generator):
    """Attempt 3: the cascode gate coupled to its own switch gate (or to the other side's drain),
    its DC level from a lower VCAS, so that the mid node sits low while the switch is off."""
    point = dc_biased(generator)
    return replace(point, vcas=round(generator.uniform(0.9, 1.8), 2), boost_pf=round(log_uniform(generator, 0.1, 3.0), 3),
                   boost_from=generator.choice(["gate", "gate", "gate", "cross"]), bias_kohm=generator.choice([1.0, 3.0, 10.0]))


def power_first(generator):
    """A DC-biased stack sized and loaded for power, VCAS within reach of the lv drain limit."""
    return stack(generator, (1200, 5000), (5, 40), (0.15, 0.5), (1.5, 2.2), (0.4, 2.5), (-2.0, 0.5))


def operating_point(count, seed, workers, folder, floor_dbm=13.3):
    """Least total power at tt among points that deliver the floor at ss_hot."""
    import random
    generator = random.Random(seed)
    points = [power_first(generator) for _ in range(count)]
    slow = sweep(points, ["ss_hot"], folder / "ss_hot", workers)
    strong = [row for row in slow if row["pout_dbm"] >= floor_dbm]
    keys = [stage.Stage(**{name: row[name] for name in stage.Stage.__dataclass_fields__}) for row in strong]
    typical = sweep(keys, ["tt", "ff_hot"], folder / "tt", workers)
    write(slow, folder / "ss_hot.csv")
    write(typical, folder / "tt_ff_hot.csv")
    return slow, typical


def pareto(rows):
    """Rows that no other row beats on turn-on voltage, output power and efficiency together."""
    def beaten(row):
        return any(other["von_pct"] <= row["von_pct"] and other["pout_dbm"] >= row["pout_dbm"]
                   and other["eff_pct"] >= row["eff_pct"] and other is not row
                   and (other["von_pct"], other["pout_dbm"], other["eff_pct"]) != (row["von_pct"], row["pout_dbm"], row["eff_pct"])
                   for other in rows)
    return sorted((row for row in rows if not beaten(row)), key=lambda row: row["von_pct"])


def _tune_for_zvs(job):
    """Coordinate search of the network alone for the smallest turn-on voltage at tt."""
    index, point, folder = job
    knobs = ["tank_pf", "load_ohm", "load_x_ohm", "shunt_pf"] + (["boost_pf"] if point.boost_pf > 0 else [])
    runs = 0

    def score(candidate):
        nonlocal runs
        runs += 1
        try:
            return stage.run(candidate, "tt", Path(folder) / f"{index:03d}_{runs:03d}")
        except (ngspice.SimulationError, ValueError, ZeroDivisionError):
            return None

    best = score(point)
    if best is None:
        return None
    for scale in (0.3, 0.15, 0.07):
        for knob in knobs:
            for sign in (1, -1):
                value = getattr(point, knob)
                moved = value + sign * scale * max(abs(value), 5.0 if knob.startswith("load") else 0.2)
                if knob in ("tank_pf", "load_ohm", "boost_pf") and moved <= 0:
                    continue
                candidate = replace(point, **{knob: round(max(moved, 0.0), 3)})
                found = score(candidate)
                if found and found["von_pct"] < best["von_pct"]:
                    best, point = found, candidate
    return best


def tune_for_zvs(rows, folder, workers, starts=8):
    """From the points with the smallest turn-on voltage, tune the network for ZVS alone."""
    seeds = sorted(rows, key=lambda row: row["von_pct"])[:starts]
    points = [stage.Stage(**{name: row[name] for name in stage.Stage.__dataclass_fields__}) for row in seeds]
    print(f"study: tuning {len(points)} points for the smallest turn-on voltage", flush=True)
    with ProcessPoolExecutor(workers) as pool:
        return [row for row in pool.map(_tune_for_zvs, [(index, point, folder) for index, point in enumerate(points)]) if row]


STUDIES = {1: (first_cut, None), 2: (None, dc_biased), 3: (None, boosted)}
VON_BANDS = (15, 30, 50, 80, 1000)


def feasible(row_ff):
    """The stress rows at ff_hot and 1.0 V: cascode drain and lv drain peaks."""
    return row_ff["vdrain_peak_v"] <= 3.5 and row_ff["vlv_peak_v"] <= 1.32


def study(number, count, seed, workers, folder):
    fixed, sampler = STUDIES[number]
    if fixed:
        points = fixed()
    else:
        import random
        generator = random.Random(seed)
        points = [sampler(generator) for _ in range(count)]
    typical = sweep(points, ["tt"], folder / "tt", workers)
    if not fixed:
        typical += tune_for_zvs(typical, folder / "zvs", workers)
    write(typical, folder / "tt.csv")

    # Take the trade-off front at tt, and the most powerful points, to the other corners
    front = pareto(typical)
    strongest = sorted(typical, key=lambda row: -row["pout_dbm"])[:20]
    chosen = {id(row): row for row in front + strongest}.values()
    keys = [stage.Stage(**{name: row[name] for name in stage.Stage.__dataclass_fields__}) for row in chosen]
    corners = sweep(keys, ["ss_hot", "ff_hot"], folder / "corners", workers)
    write(corners, folder / "corners.csv")
    return typical, corners


def table(typical, corners):
    """Best point in each band of turn-on voltage at tt, with its ss_hot and ff_hot figures."""
    fields = list(stage.Stage.__dataclass_fields__)
    index = {}
    for row in corners:
        index.setdefault(tuple(row[name] for name in fields), {})[row["corner"]] = row
    lines = ["| von at tt | tt dBm | tt eff % | tt total mW (est.) | ss_hot dBm | ss_hot eff % | ss_hot von % "
             "| ff_hot lv peak V | ff_hot drain peak V | point |", "|" + "---|" * 10]
    low = 0
    for high in VON_BANDS:
        band = [row for row in typical if low <= row["von_pct"] < high and tuple(row[name] for name in fields) in index]
        band = [row for row in band if len(index[tuple(row[name] for name in fields)]) == 2]
        low_label = f"{low} to {high} %" if high < 1000 else f"over {low} %"
        low = high
        if not band:
            lines.append(f"| {low_label} | none | | | | | | | | |")
            continue
        best = max(band, key=lambda row: (feasible(index[tuple(row[name] for name in fields)]["ff_hot"]),
                                          index[tuple(row[name] for name in fields)]["ss_hot"]["pout_dbm"]))
        other = index[tuple(best[name] for name in fields)]
        point = ", ".join(f"{name} {best[name]}" for name in fields if name not in ("edge_ps", "gate_ohm"))
        lines.append(f"| {low_label} | {best['pout_dbm']:.1f} | {best['eff_pct']:.1f} | {best['ptotal_est_mw']:.0f} "
                     f"| {other['ss_hot']['pout_dbm']:.1f} | {other['ss_hot']['eff_pct']:.1f} | {other['ss_hot']['von_pct']:.0f} "
                     f"| {other['ff_hot']['vlv_peak_v']:.2f} | {other['ff_hot']['vdrain_peak_v']:.2f} | {point} |")
    return "\n".join(lines)


def highlights(typical, corners):
    """The points that bound the trade-off, with every figure that the study measures."""
    fields = list(stage.Stage.__dataclass_fields__)
    index = {}
    for row in corners:
        index.setdefault(tuple(row[name] for name in fields), {})[row["corner"]] = row
    known = [row for row in typical if len(index.get(tuple(row[name] for name in fields), {})) == 2]
    if not known:
        return "no point reached the other corners"

    def other(row):
        return index[tuple(row[name] for name in fields)]

    picks = {
        "least turn-on voltage at tt": min(known, key=lambda row: row["von_pct"]),
        "most power at ss_hot": max(known, key=lambda row: other(row)["ss_hot"]["pout_dbm"]),
        "most efficiency at tt": max(known, key=lambda row: row["eff_pct"]),
    }
    protected = [row for row in known if feasible(other(row)["ff_hot"])]
    if protected:
        picks["most power at ss_hot with the lv drain within 1.32 V at ff_hot"] = max(
            protected, key=lambda row: other(row)["ss_hot"]["pout_dbm"])
    lines = []
    for title, row in picks.items():
        slow, fast = other(row)["ss_hot"], other(row)["ff_hot"]
        point = ", ".join(f"{name} {row[name]}" for name in fields if name not in ("edge_ps", "gate_ohm"))
        lines += [f"{title}: {point}",
                  "| corner | pout dBm | drain eff. % | von V | von % | drain peak V | lv drain peak V | total mW (est.) |",
                  "|---|---|---|---|---|---|---|---|"]
        for figures in (row, slow, fast):
            lines.append(f"| {figures['corner']} | {figures['pout_dbm']:.1f} | {figures['eff_pct']:.1f} | {figures['von_v']:.2f} "
                         f"| {figures['von_pct']:.0f} | {figures['vdrain_peak_v']:.2f} | {figures['vlv_peak_v']:.2f} "
                         f"| {figures['ptotal_est_mw']:.0f} |")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Rerun one zero-voltage-switching attempt's study")
    parser.add_argument("attempt", type=int, choices=sorted(STUDIES) + [0], help="0: the operating point search")
    parser.add_argument("--count", type=int, default=800, help="random points")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    folder = ROOT / "build" / "attempts" / f"attempt_{arguments.attempt}"
    if arguments.attempt == 0:
        slow, typical = operating_point(arguments.count, arguments.seed, arguments.workers, folder)
        by_point = {}
        for row in slow + typical:
            by_point.setdefault(tuple(row[name] for name in stage.Stage.__dataclass_fields__), {})[row["corner"]] = row
        ranked = sorted((corners for corners in by_point.values() if len(corners) == 3 and feasible(corners["ff_hot"])),
                        key=lambda corners: corners["tt"]["ptotal_est_mw"])
        for corners in ranked[:15]:
            tt, slow_row, fast = corners["tt"], corners["ss_hot"], corners["ff_hot"]
            print(f"tt {tt['pout_dbm']:.1f} dBm {tt['eff_pct']:.1f} % total {tt['ptotal_est_mw']:.0f} mW | ss_hot "
                  f"{slow_row['pout_dbm']:.1f} dBm {slow_row['eff_pct']:.1f} % | ff_hot drain {fast['vdrain_peak_v']:.2f} "
                  f"lv {fast['vlv_peak_v']:.2f} | vcas {tt['vcas']} hv {tt['hv_um']} lv {tt['lv_um']} load {tt['load_ohm']} "
                  f"{tt['load_x_ohm']} tank {tt['tank_pf']}")
        return
    typical, corners = study(arguments.attempt, arguments.count, arguments.seed, arguments.workers, folder)
    text = table(typical, corners) + "\n\n" + highlights(typical, corners)
    (folder / "table.md").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
