# efpa

efpa is a 2.4 GHz differential class-E/F2,3 switching power amplifier, a hard
macro on IHP SG13G2 for a low-power radio. A sine clock at 0 dBm from 50 ohm
on each side is squared by an inverter driver. The driver switches a pair of
sg13_lv common-source devices under sg13_hv cascodes, and each drain is fed
through a three-element E/F2,3 tank and reaches the 50 ohm load through a
coupled-inductor balun. A 4-bit capacitor bank on each drain trims the
zero-voltage-switching (ZVS) point. An on-macro detector samples the drain
just before turn-on, and a successive-approximation search sets the code.

This first cut works end to end on transistors at the typical corner: the
whole circuit, with the search logic co-simulated, delivers 14.0 dBm. It does
not yet meet the specification. The cascode switch cannot reach ZVS at a
0.9 to 1.0 V drain supply, so it is hard-switched, and the efficiency,
turn-on voltage, lv drain stress, total power and search rows are unmet. The
reason is given in `doc/design_notes.rst`, and every open item is listed in
`signoff/pending`.

```
           efpa_driver                        VDD_PA
RFIN_P/N -> efpa_drv_in -> PRE_P/N -> efpa_drv_out -> GATE_P/N -> efpa_switch -> DRAIN_P/N -> DC blocks -> balun -> 50 ohm
             (50 ohm, 0 dBm)  |                                     |  (VCAS)    |  tanks to VDD_PA
                              |                      efpa_trim_bank +------------+
                              |                       (CODE[3:0])                |
                              +--> efpa_detector <-- DRAIN_P (dummy on DRAIN_N)  |
                                   (VTH, STROBE) --> COMP --> efpa_trim_sar --> CODE[3:0]
```

## Set-up

You need the tools of this machine on the PATH: ngspice 45 with d_cosim,
Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Run the main job, the whole amplifier at the typical corner:

    make pa

Run the project's tests (this is the command that CI calls):

    make test

`bash .ci/run` installs the packages, builds the logic, runs the tests, runs
`signoff run signoff/efpa.toml` and prints `signoff/pending`.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| RFIN_P, RFIN_N | input | 0 dBm available, 50 ohm each side | 2.4 GHz differential sine clock |
| DRAIN_P, DRAIN_N | inout | see results | Cascode drains, to the tanks and the balun |
| VDD_PA | supply | 0.9 to 1.0 V | Drain supply through the tanks |
| VDD_DRV | supply | 1.08 to 1.32 V | Driver, detector and trim logic |
| VSS | ground | | |
| VCAS | input | 2.5 V | Cascode gate bias and the rail of the trim level shifters |
| VTH | input | 20 mV | Detector threshold, referred to the detector tap (about 1/4 of the drain) |
| EN | input | VDD_DRV logic | Driver enable. Low holds both switch gates low |
| RST_N | input | VDD_DRV logic | Asynchronous reset, code 8 |
| TRIM_CLK, TRIM_START | input | up to 200 MHz, 50% duty | Tester clock and search start |
| CODE_IN[3:0], CODE_LOAD | input | VDD_DRV logic | Stored code written back, or forced codes |
| TRIM_DONE, TRIM_FAULT, CODE_OUT[3:0] | output | VDD_DRV logic | End of search, a search that ended at code 0 or 15, and the code in use |

CODE_IN is taken on a TRIM_CLK rising edge while CODE_LOAD is high and is
kept after CODE_LOAD falls. A field write of a stored code must therefore
give at least one TRIM_CLK edge with CODE_LOAD high. CODE_LOAD high also
stops or blocks a search. A search starts on a rising TRIM_START with EN high
and takes 8 TRIM_CLK cycles: each trial code is held 7.5 ns before the
detector is strobed, so TRIM_CLK must not run faster than 200 MHz at 50% duty.

## Results

All figures come from transistor schematics with estimated wire loads, in
the `signoff run signoff/efpa.toml` of a clean clone of this revision. None
comes from an extracted layout or from the model, neither of which exists
yet.

| Figure | Value | Limit | Run, corner |
|---|---|---|---|
| Output power after trim | 14.0 dBm | at least 13 dBm | pa, tt |
| Output power after trim, slowest corner | 12.1 dBm | at least 13 dBm | pa, ss_hot |
| Drain efficiency after trim, balun included | 23.0% | at least 30% | pa, tt |
| Drain efficiency at code 8, before trim | 23.0% | printed | pa, tt |
| Power-added efficiency | 21.2% | stretch, 25% | pa, tt |
| Second harmonic at the load | -82 dBc | stretch, -30 dBc | pa, tt |
| Turn-on voltage magnitude | 1.57 V (165%) | at most 15% of VDD_PA | pa, tt |
| Cascode drain peak | 1.84 V | at most 3.5 V | pa, ff_hot |
| sg13_lv drain peak | 1.81 V | at most 1.32 V | pa, ff_hot |
| Total power, both supplies | 160 mW | at most 130 mW | pa, tt |
| Searched code against the best code of the sweep | 1 code at tt, 15 codes at ss_cold and ss_hot | at most 1 | trim_sweep, every corner |
| Decision changes over the 16 codes | 0 | exactly 1 | trim_sweep, tt |
| Input stage settling from power-up | 8.75 ns | at most 20 ns | driver, ss_hot |
| Input stage loop phase margin | 71 deg | at least 60 deg | driver, tt |
| Switch gate edges, 10 to 90% | 37 ps rise, 26 ps fall | 40 ps | driver, ss_hot |
| Trim logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic |

The search ends at code 0 with TRIM_FAULT set, because the drain stays far
above the threshold at every code. The trim sweep shows why: the whole bank
moves the turn-on voltage by less than 60 mV at any corner.

![Drain voltage at turn-on against the trim code](doc/trim_sweep.png)

The plot is drawn by `make plots` (`doc/make_plots.py`, which needs
matplotlib) from the trim_sweep runs of `signoff run`. `signoff run` prints every row at every
corner, and `signoff/pending` gives the figure and reason of each miss.

## Simulation cost

pa runs 71 ns of simulated time and took 735 s of CPU at tt in the CI run,
10.3 s per simulated ns. trim_sweep runs 183 ns and takes about half an hour
at each corner. driver runs 30 ns and an .ac sweep in about 72 s.

The whole of `.ci/run` took 2797 s (47 minutes) of wall time on 8 cores,
over the 30 minutes that CI aims at. Most of it is the four half-hour trim
sweeps, which the sign-off tool starts after the twelve pa runs.

## Layout

Layout is not drawn yet. The drawn core will be efpa_drv_out, efpa_switch
and efpa_trim_bank.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `efpa_driver`, `efpa_core` above them |
| `spice/passives/` | Tank and balun models, inductors with Q = 10 |
| `rtl/efpa_trim_sar.sv` | Trim search |
| `tb/` | Icarus bench of the search and its co-simulation check |
| `benches/` | ngspice benches, the d_cosim wrapper and the pa fixture |
| `efpa/` | Sweep, passives and bank measurements, ngspice runner |
| `tests/` | Project tests, cases and planted faults |
| `signoff/` | Sign-off configuration, locked limits and the open items |
| `doc/` | Plan review and design notes |
