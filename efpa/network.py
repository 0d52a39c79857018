"""Impedance of the passive network seen from each drain, from an .ac run."""

import math

from efpa import ngspice

F0 = 2.4e9
DRAIN_CAPACITANCE = 0.70e-12
PASSIVES = ("spice/passives/efpa_tank.sp", "spice/passives/efpa_balun.sp")


def corner(cap, res=None):
    """Typical devices with the passives at one corner of the kit (typ, bcs or wcs)."""
    return {"name": f"passives_{cap}", "process": "tt", "vdd": 0.95, "temp": 27, "res": res or cap, "cap": cap}


def deck(corner_table, mode):
    """Drive both drains with 1 A at each harmonic: opposite for mode dm, equal for mode cm."""
    if mode not in ("dm", "cm"):
        raise ValueError(f"mode is dm or cm, not {mode!r}")
    phase = 180 if mode == "dm" else 0
    includes = "\n".join(f".include {ngspice.ROOT / path}" for path in PASSIVES)
    lines = [f"efpa passives, {mode} drive", ngspice.header(corner_table), includes,
             "vpa vdd_pa 0 0.95",
             "xtp vdd_pa drain_p efpa_tank", "xtn vdd_pa drain_n efpa_tank",
             "xbal drain_p drain_n out 0 efpa_balun", "rload out 0 50",
             "ip 0 drain_p dc 0 ac 1", f"in 0 drain_n dc 0 ac 1 {phase}",
             ".control", "op"]
    for harmonic in (1, 2, 3):
        lines += [f"ac lin 1 {harmonic * F0} {harmonic * F0}",
                  f"print real(v(drain_p)) imag(v(drain_p)) real(v(drain_n)) imag(v(drain_n)) > h{harmonic}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    """The two drain impedances from one printed ac point."""
    found = ngspice.printed(text)
    names = ["real(v(drain_p))", "imag(v(drain_p))", "real(v(drain_n))", "imag(v(drain_n))"]
    if sorted(found) != sorted(names):
        raise ValueError(f"expected {names}, got {sorted(found)}")
    return complex(found[names[0]], found[names[1]]), complex(found[names[2]], found[names[3]])


def impedances(corner_table, mode, folder):
    """{harmonic: (Z at DRAIN_P, Z at DRAIN_N)} for the drive mode."""
    ngspice.run(deck(corner_table, mode), folder, f"passives_{mode}")
    return {harmonic: parse((folder / f"h{harmonic}.txt").read_text()) for harmonic in (1, 2, 3)}


def with_drain_capacitance(impedance, harmonic, capacitance=DRAIN_CAPACITANCE):
    """The network in parallel with the drain's own capacitance."""
    return 1 / (1 / impedance + 1j * 2 * math.pi * harmonic * F0 * capacitance)
