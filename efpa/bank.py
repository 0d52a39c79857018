"""Trim bank measurements: capacitance at each drain from .ac runs, and plate settling."""

import math
import os

import numpy as np

from efpa import ngspice

F0 = 2.4e9
BIAS = ngspice.ROOT / "benches" / "efpa_bias.inc"


def deck(corner, code):
    """The bank with a 1 V ac source on DRAIN_P at the drain supply's DC level."""
    if code not in range(16):
        raise ValueError(f"code must be 0 to 15, not {code!r}")
    bits = "\n".join(f"vc{bit} code{bit} 0 {{vdrv*{(code >> bit) & 1}}}" for bit in range(4))
    return "\n".join([
        f"efpa trim bank at code {code}", ngspice.header(corner),
        f".include {ngspice.ROOT / 'spice' / 'efpa_trim_bank.sp'}", f".include {BIAS}",
        "vpa vdd_pa 0 {vdd}", "vdr vdd_drv 0 {vdrv}", "vcs vcas 0 {vcas}", bits,
        "vdp drain_p 0 dc {vdd} ac 1", "vdn drain_n 0 {vdd}",
        "xbank drain_p drain_n code3 code2 code1 code0 vcas vdd_pa vdd_drv 0 efpa_trim_bank",
        ".control", "op", f"ac lin 1 {F0} {F0}",
        "print real(i(vdp)) imag(i(vdp)) > bank.txt", ".endc", ".end"]) + "\n"


def admittance(text):
    """The bank's admittance at DRAIN_P from the printed source current."""
    found = ngspice.printed(text)
    if set(found) != {"real(i(vdp))", "imag(i(vdp))"}:
        raise ValueError(f"expected the source current, got {sorted(found)}")
    # The source current flows into its positive node, so the bank draws the negative
    return -complex(found["real(i(vdp))"], found["imag(i(vdp))"])


def capacitance(y):
    """Capacitance and quality factor of an admittance at F0."""
    if y.imag <= 0:
        raise ValueError(f"admittance {y} is not capacitive")
    return y.imag / (2 * math.pi * F0), (y.imag / y.real if y.real > 0 else math.inf)


def measure(corner, code, folder):
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run(deck(corner, code), folder, f"bank_{code}")
    return capacitance(admittance((folder / "bank.txt").read_text()))


# Plate settling after a code change, a signoff command bench on the drawn bank
PLATES = [f"bot{side}{bit}" for side in "pn" for bit in range(4)]
OFF_NS, ON_NS, STOP_NS = 1.0, 9.0, 17.0
EDGE_NS = 0.05
BAND = 0.02


def settle_deck(header, netlist):
    """Code 15 to 0 at OFF_NS and back to 15 at ON_NS, drains held at VDD_PA, plates and supply current written."""
    code = (f"pwl(0 {{vdrv}} {OFF_NS}n {{vdrv}} {OFF_NS + EDGE_NS}n 0 "
            f"{ON_NS}n 0 {ON_NS + EDGE_NS}n {{vdrv}})")
    pins = [f"rc{bit} code code{bit} 100" for bit in range(4)]
    probes = " ".join(f"v(xbank.{plate})" for plate in PLATES)
    return "\n".join([
        f"efpa trim bank plate settling, {STOP_NS:g} ns simulated",
        f".include {header}", f".include {netlist}", f".include {BIAS}",
        "vpa vdd_pa 0 {vdd}", "vdr vdd_drv 0 {vdrv}", "vcs vcas_src 0 {vcas}", "rcs vcas_src vcas 5",
        f"vcode code 0 {code}", *pins,
        "vdp drain_p_src 0 {vdd}", "rdp drain_p_src drain_p 1",
        "vdn drain_n_src 0 {vdd}", "rdn drain_n_src drain_n 1",
        "xbank drain_p drain_n code3 code2 code1 code0 vcas vdd_pa vdd_drv 0 efpa_trim_bank",
        ".control", f"tran 5p {STOP_NS}n",
        f"wrdata plates.txt {probes} v(vdd_pa) i(vpa)", ".endc", ".end"]) + "\n"


def read_plates(path):
    """Time, {plate: volts}, VDD_PA and its source current from the settle run's wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"unreadable data file {path}: {error}") from None
    columns = len(PLATES) + 2
    if table.shape[1] != 2 * columns or len(table) < 2:
        raise ValueError(f"{path} holds {table.shape[1]} columns in {len(table)} rows, expected {2 * columns}")
    traces = [table[:, 2 * index + 1] for index in range(columns)]
    return table[:, 0], dict(zip(PLATES, traces)), traces[-2], traces[-1]


def settle_time(time, volts, start, stop, final, band):
    """Time after start at which volts last enters final +- band within [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if band <= 0 or inside.sum() < 2:
        raise ValueError(f"no samples between {start} and {stop}, or a band of {band}")
    window, trace = time[inside], volts[inside]
    outside = np.abs(trace - final) > band
    if outside[-1]:
        raise ValueError(f"still {trace[-1]:.4g} V at {window[-1]:.4g} s, against {final:.4g} +- {band:.2g} V")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return window[last + 1] - start


def worst(times):
    """The name and value of the longest settling time."""
    if not times:
        raise ValueError("no settling times")
    name = max(times, key=times.get)
    return name, times[name]


def settle_figures(path):
    """Worst settling of the plates after the code turns off (to VDD_PA) and on (to VSS), and the draw at code 15."""
    time, plates, supply, current = read_plates(path)
    vdd = float(supply[-1])
    band = BAND * vdd
    turned_off = {plate: settle_time(time, volts, OFF_NS * 1e-9, ON_NS * 1e-9, vdd, band) for plate, volts in plates.items()}
    turned_on = {plate: settle_time(time, volts, ON_NS * 1e-9, STOP_NS * 1e-9, 0.0, band) for plate, volts in plates.items()}
    off_plate, off_time = worst(turned_off)
    on_plate, on_time = worst(turned_on)
    print(f"bank: slowest plate {off_plate} after turn-off, {on_plate} after turn-on, band {1e3 * band:.1f} mV")
    last_ns = time >= (STOP_NS - 1.0) * 1e-9
    return {"settle_off_ns": off_time * 1e9, "settle_on_ns": on_time * 1e9,
            "settle_ns": max(off_time, on_time) * 1e9, "code15_pa_ma": -1e3 * float(current[last_ns].mean())}


def main():
    folder, header, netlist = ngspice.command_bench("bank settle", ngspice.ROOT / "build" / "bank_settle")
    print(f"bank: plate settling at {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)

    def settle():
        ngspice.run(settle_deck(header, netlist), folder, "settle")
        return settle_figures(folder / "plates.txt")

    ngspice.print_figures("bank", settle)


if __name__ == "__main__":
    main()
