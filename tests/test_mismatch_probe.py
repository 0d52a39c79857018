"""Bank-step probes of the mismatch bench against a known capacitor"""

import re

import pytest

from efpa import ngspice

BENCH = ngspice.ROOT / "benches" / "mismatch.sp"
CELLS = ("efpa_drv_in", "efpa_drv_out", "efpa_switch", "efpa_trim_bank")
EXTRA_FF = 10.0


def probe_deck(side):
    """The bench's .ac probes with the code held and a known capacitor switched on one drain."""
    title, *body = BENCH.read_text().splitlines()
    text = "\n".join(body)

    # make the bench's relative includes absolute
    text = re.sub(r"^\.include \.\./", f".include {ngspice.ROOT}/", text, flags=re.M)
    text = re.sub(r"^\.include (efpa_\w+\.inc)", rf".include {ngspice.ROOT}/benches/\1", text, flags=re.M)

    # drop the transient and its turn-on figures, which this check does not need
    start, end = text.index("tran 1p"), text.index("print von_p_v")
    text = text[:start] + text[text.index("\n", end) + 1:]

    # switch the known capacitor where the bench switches bit 0
    text = text.replace("alter vc0 dc = code_high", "alter cknown = 10f")
    text = text.replace("alter vc0 dc = 0", "alter cknown = 1e-18")
    text = text.replace("cap_n drain_n 0 1e-18", f"cap_n drain_n 0 1e-18\ncknown drain_{side} 0 1e-18")
    assert text.count("cknown") == 3, "the bench's bit-0 steps were not found"
    includes = [f".include {ngspice.ROOT / 'spice' / f'{cell}.sp'}" for cell in CELLS]
    return "\n".join([title, ngspice.header("tt"), *includes, text]) + "\n"


@pytest.mark.parametrize("side", ["p", "n"])
def test_known_capacitor_reads_on_its_own_side(side, tmp_path):
    print(f"\nmismatch probe: {EXTRA_FF:g} fF switched on drain {side.upper()}", flush=True)
    values = ngspice.values(ngspice.run(probe_deck(side), tmp_path, "probe"))
    other = "n" if side == "p" else "p"
    print(f"  step P {values['step_p_ff']:.3f} fF, step N {values['step_n_ff']:.3f} fF", flush=True)

    # the side that carries the capacitor reads it, the other reads nothing, whichever side it is
    assert values[f"step_{side}_ff"] == pytest.approx(EXTRA_FF, abs=0.2)
    assert abs(values[f"step_{other}_ff"]) < 0.2
