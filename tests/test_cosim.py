"""The trim logic co-simulated in ngspice finds its code."""

import subprocess
import sys

from efpa import ngspice


def test_cosim_search(tmp_path):
    compiled = ngspice.ROOT / "build" / "efpa_trim_sar.vvp"
    assert compiled.is_file(), "run make logic first"
    done = subprocess.run([sys.executable, str(ngspice.ROOT / "tb" / "cosim_check.py"), str(tmp_path)],
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
