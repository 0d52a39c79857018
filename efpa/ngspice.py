"""ngspice runs for the project's own tests and command benches."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "efpa.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
COMPILED_LOGIC = ROOT / "build" / "efpa_trim_sar.vvp"
LOGIC_WRAPPER = ROOT / "benches" / "efpa_trim_logic.inc"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open input file|no such command|^Undefined parameter", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    """The corners of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner, mismatch=False):
    """Model, temperature and supply lines for one corner (a name or a corner table)."""
    if isinstance(corner, str):
        try:
            corner = corners()[corner]
        except KeyError:
            raise SimulationError(f"no corner named {corner!r}; the corners are {', '.join(corners())}") from None
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {MODELS}")
    folder = Path(root, MODELS)
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the start-up file that loads the kit's compiled models, one thread a run."""
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", timeout_ns=None):
    """Run a deck (title line first) in its own folder and return the log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        line = found.group(0) if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {path}: {line.strip()}")
    return log


def values(log):
    """The figures printed as 'name = number', last value of each name. A failed measure is absent."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", log):
        found[match[1].lower()] = float(match[2])
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*failed", log):
        found.pop(match[1].lower(), None)
    return found


def printed(text):
    """{name: value} of the lines 'name = number' that a .control print writes to a file."""
    found = {}
    for line in text.split("\n"):
        if line.strip():
            name, equals, value = line.partition("=")
            if not equals:
                raise ValueError(f"unreadable line {line!r}")
            found[name.strip()] = float(value)
    return found


def command_bench(name, default_folder):
    """Run folder, header and netlist of a signoff command bench; exits when run outside one."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit(f"{name}: run it as a signoff command bench, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST")
    return Path(os.environ.get("SIGNOFF_DIR", default_folder)), header, netlist


def print_figures(label, compute):
    """Print a command bench's figures as name = value, or exit with the reason it has none."""
    try:
        figures = compute()
    except (ValueError, SimulationError) as error:
        sys.exit(f"{label}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def pa_fixture():
    """The amplifier's fixture, with its include of the design biases made absolute."""
    bias = ROOT / "benches" / "efpa_bias.inc"
    return (ROOT / "benches" / "efpa_pa_fixture.inc").read_text().replace(".include efpa_bias.inc", f".include {bias}")


def logic_wrapper(folder):
    """The d_cosim wrapper's text, with the compiled logic linked into the run folder.

    ngspice lowercases sim_args, so the wrapper names the file bare, in the run
    folder, in place of a path that may hold capitals.
    """
    if not COMPILED_LOGIC.is_file():
        raise SimulationError(f"{COMPILED_LOGIC} is missing; run make logic")
    link = Path(folder) / COMPILED_LOGIC.name
    link.unlink(missing_ok=True)
    link.symlink_to(COMPILED_LOGIC)
    return LOGIC_WRAPPER.read_text().replace(f"$ROOT/build/{COMPILED_LOGIC.name}", COMPILED_LOGIC.name)
