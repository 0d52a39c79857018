"""Small-signal capacitance of the trim bank at each drain, from .ac runs."""

import math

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
