# efpa

efpa is a 2.4 GHz differential class-E/F2,3 switching power amplifier, a hard
macro on IHP SG13G2 for a low-power radio. A sine clock at 0 dBm from 50 ohm
on each side is squared by an inverter driver. The driver switches a pair of
sg13_lv common-source devices under sg13_hv cascodes, and each drain is fed
through a three-element E/F2,3 tank and reaches the 50 ohm load through a
coupled-inductor balun. A 4-bit capacitor bank on each drain trims the
zero-voltage-switching (ZVS) point. An on-macro detector samples the drain
just before turn-on, and a successive-approximation search sets the code.

The amplifier delivers 14.9 dBm at 36.6% drain efficiency at the typical
corner from 127.8 mW in all, and at least 13.1 dBm at every corner, with the
driver's last stage, the switch pair and the trim bank simulated from their
extracted layout and the counted resistance of their metal. The switch does
not reach ZVS. Three recorded attempts (`doc/attempts`) found no tuning of
this cascode that turns on near zero volts at useful power, so the stage
runs hard-switched at the operating point that meets the output power,
efficiency, voltage-stress and total-power rows, and the turn-on and
decision rows stand as out of reach. Every open item is listed in
`signoff/pending`, and `doc/design_notes.rst` gives the reasons. The user's
description of the macro is `doc/datasheet.rst`.

```
           efpa_driver                        VDD_PA
RFIN_P/N -> efpa_drv_in -> PRE_P/N -> efpa_drv_out -> GATE_P/N -> efpa_switch -> DRAIN_P/N -> DC blocks -> balun -> 50 ohm
             (50 ohm, 0 dBm)  |   \                                 |  (VCAS)    |  tanks to VDD_PA
                              |    RF_OK ---------------+  efpa_trim_bank +------------+
                              |                         |   (CODE[3:0])                |
                              +--> efpa_detector <-- DRAIN_P (dummy on DRAIN_N)        |
                                   (VTH, STROBE) --> COMP --> efpa_trim_sar --> CODE[3:0]
```

## Set-up

You need the tools of this machine on the PATH: ngspice 45 with d_cosim,
Icarus Verilog, KLayout, Magic, Netgen, OpenROAD-flow-scripts in
`$FLOW_HOME`, Python 3.11 with its `venv` module, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Run the main job, the whole amplifier at the typical corner:

    make pa

Run the project's tests (this is the command that CI calls):

    make test

Both build the project's Python environment in `build/venv` from
`requirements.txt` the first time, and the sign-off's own commands use it
too. `bash .ci/run` installs the system packages, builds the environment,
the logic and the drawn core and its extraction, runs the tests, runs
`signoff run` on every configuration in `signoff/`, and prints
`signoff/pending` and its own wall time.

The user's documents are `doc/datasheet.rst` (what the macro does, at every
corner) and `doc/test_procedure.rst` (production trim and test).

## Pins

The macro's pins, their operating ranges and their ratings are given once,
in the datasheet (`doc/datasheet.rst`, Pins and ratings).

CODE_IN is taken on a TRIM_CLK rising edge while CODE_LOAD is high and is
kept after CODE_LOAD falls. A field write of a stored code must therefore
give at least one TRIM_CLK edge with CODE_LOAD high. CODE_LOAD high also
stops or blocks a search. A search starts on a rising TRIM_START with EN high
and takes 8 TRIM_CLK cycles. Each trial code is held one and a half cycles
before the detector is strobed (at least 7.5 ns), and COMP is taken half a
cycle after the strobe. TRIM_CLK is therefore rated up to 166 MHz at 50%
duty, where the routed logic meets setup with the 1 ns that the detector
test allows for its decision (a 6 ns period in `flow/constraint.sdc`). The
benches run TRIM_CLK at 200 MHz, where every code gives the detector a large
overdrive and it decides well within the half cycle. Give TRIM_START at least three TRIM_CLK cycles after RST_N rises,
because the driver's clock-present level passes a two-stage synchroniser.

## Trim flags

| TRIM_DONE | TRIM_FAULT | Meaning |
|---|---|---|
| 0 | 0 | No search has run since reset, or CODE_LOAD stopped it |
| 1 | 0 | The search ended at a code from 1 to 14 |
| 1 | 1 | The search ended at code 0 or 15 |
| 0 | 1 | The search was refused or stopped because the driver saw no RF clock |

With this switch the drain is far above the threshold at every code, so every
good part ends at code 0 with TRIM_DONE and TRIM_FAULT high, and the
operating point is tuned at code 0. A dead RF clock gives TRIM_DONE low with
TRIM_FAULT high. A stuck-high comparator gives the same flags as a good part,
so the tester must check the drain current or the output power at the stored
code.

## Results

The figures below come from `signoff run` on `signoff/efpa.toml` and the
three analog configurations, run by `.ci/run` on a clean clone of this
revision. In every run the driver's last stage, the switch pair and the trim
bank are their extracted layouts (wiring capacitance, `make extracted`), and
efpa_drv_in, the detector, the passives and the logic's output buffers are
schematics with estimated wire loads. signoff labels such a mixed run "on
the schematic". The figures of the model bench are marked as the model's.
`doc/datasheet.rst` holds every row at every corner.

| Figure | Value | Limit | Run, corner |
|---|---|---|---|
| Output power after trim | 14.92 dBm | at least 13 dBm | pa, tt |
| Output power after trim, slowest corner | 13.08 dBm | at least 13 dBm (13.5 own margin row, missed) | pa, ss_hot (13.85 at ss_cold, 15.64 at ff_hot) |
| Drain efficiency after trim, balun included | 36.6% at tt, 32.3% at ss_hot | at least 30% | pa, every corner |
| Drain efficiency at code 8, before trim | 36.0% | printed | pa, tt |
| Power-added efficiency, both supplies | 22.8% at tt, 19.0% at ss_hot | stretch, 25% | pa |
| VDD_PA and VDD_DRV currents | 89.3 and 35.8 mA at tt, 70.0 and 31.0 mA at ss_hot, 105.2 and 41.5 mA at ff_hot | printed | pa |
| Second harmonic at the load | -69.4 dBc at ss_hot | stretch, -30 dBc | pa |
| Turn-on voltage magnitude | 102% at tt, up to 124% at ss_hot | at most 15% of VDD_PA | pa; out of reach |
| Turn-on voltage, mismatch samples | 100.5 to 105.0% | at most 15% | pa, 8 samples at tt; out of reach |
| Cascode drain peak | 2.31 V | at most 3.5 V | pa, ff_hot |
| sg13_lv drain peak | 1.06 V (1.09 V with VCAS at 1.85 V, switch bench) | at most 1.32 V | pa, ff_hot |
| Drain and lv drain peaks through clock stop, restart and EN drop, each after 25 ns of running | 3.41 V (ss_cold), 1.26 V (ff_hot) | 3.5 V, 1.32 V (own rows) | modes, every corner; running peaks within 3 mV of pa's |
| Drain and lv drain peaks through power-up in three orders | 2.18 V, 0.75 V (ff_hot) | 3.5 V, 1.32 V (own rows) | ramp, every corner |
| Total power, both supplies | 127.8 mW | at most 130 mW (127 own margin row, missed) | pa, tt |
| Switch gate edge through the chain | 46.0 ps at ss_hot, 32.4 ps at tt | 40 ps (own row, missed at ss) | pa |
| Searched code against the best code of the sweep | 0 codes | at most 1 | trim_sweep, every corner |
| Decision changes over the 16 codes | 0 | exactly 1 | trim_sweep, every corner; out of reach |
| Model drain efficiency against the extracted core | 2.26 points | at most 4 points at tt | model, tt |
| VDD_PA current with no RF clock | 0.24 mA at tt, 0.28 mA at ff_hot | at most 1 mA (own row) | idle, every corner |
| Sides' turn-on voltages at one code, difference | 1.30 to 8.73% of VDD_PA | at most 4% (own row, missed) | mismatch, 8 samples, gates from the driver |
| Sides' trim steps, difference | 0.06 to 0.49% of a step | at most 5% | mismatch, 8 samples |
| Input stage settling, phase margin | 8.75 ns (ss_hot), 78.2 deg (tt) | at most 20 ns, at least 60 deg | driver |
| Switch counted path, current density | 0.147 ohm a side, 0.95 of the kit's limit | 0.15 ohm, 1 | efpa_switch, from the layout |
| Output stage edge, alone | 39.9 ps | at most 40 ps | drv_out (efpa_drv_out), ss_hot |
| Trim logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic |
| Trim logic route violations, setup and hold slack | 0, +0.263 ns, +0.106 ns | 0, at least 0, at least 0 | flow, slow and fast with 5% derate |

The search ends at code 0 with TRIM_FAULT at every corner, which is also the
code with the smallest turn-on voltage, because each added unit of the bank
raises the turn-on voltage (trim_sweep, every corner).

![Drain voltage at turn-on against the trim code](doc/trim_sweep.png)

The plot is drawn by `make plots` (`doc/make_plots.py`, which needs
matplotlib) from the trim_sweep runs of `signoff run`. `signoff run` prints
every row at every corner, and `signoff/pending` gives the figure and reason
of each miss.

## The switch

Each side is 720 um of sg13_lv (180 fingers of 4 um) under 2000 um of
sg13_hv, the cascode gate on a DC VCAS of 1.8 V decoupled by 39 pF inside
the cell, on a tank that opens 0.70 pF at 2f0, and a balun with a 3f0 trap
between the drains that together present 49 - j6 ohm between them. The
stage is hard-switched.

Three attempts at zero-voltage switching are recorded in `doc/attempts`, each
rerun by a make target outside CI in the switch study (`efpa/stage.py`: the
switch pair on kit transistors with pulse-driven gates and the network).

| Attempt | What was tried | Best turn-on voltage | At that point |
|---|---|---|---|
| 1 | The first cut, hv sized for current at VCAS 2.5 V | 1.60 V (168%) | 14.7 dBm, 21% at tt |
| 2 | DC-biased stack at VCAS 1.4 to 1.9 V, sized, loaded and tuned freely, then tuned for ZVS alone | 0.27 V (28%) at tt, 39% at ss_hot | 12.2 dBm, 13% |
| 3 | Cascode gate boosted from the switch gate (or the other drain) on a low VCAS | 0.07 V (7%) at tt, 24% at ss_hot | 10.8 dBm, 14% |

No point met rows 1, 2 and 3 together. The charge that the hv channel and
the mid node add below about 1.2 V on the drain, per unit of saturation
current, is already the whole E/F2,3 shunt-capacitance budget, and it meets
almost no network current just before turn-on. Attempt 2 met rows 1, 2 and 4
together, and its hard-switched operating point is the one adopted. The
studies also found that the kit's hv model puts its gate resistance once on
an instance whatever its finger count, so the switch schematic writes the
cascode as one finger repeated by m (see `doc/design_notes.rst`).

![Turn-on voltage against output power and efficiency, every study point](doc/attempts/zvs_tradeoff.png)

The plot is drawn by `make attempt-plots` (`doc/make_plots.py`, which needs
matplotlib) from the studies of `make attempt-1`, `make attempt-2` and
`make attempt-3`.

## Layout

The drawn core is efpa_drv_out, efpa_switch and efpa_trim_bank, each drawn by
a short KLayout script in `layout/` from the kit's PCells, with its two sides
mirrored about the axis between them. `make layout` draws them into
`build/layout`, and `make extracted` extracts each with Magic
(`signoff extract`) and gathers the drawn fingers of each device into one
instance with `m` (`efpa/extracted.py`), which keeps every extracted
capacitance and simulates about twenty times faster than one instance a
finger. Each cell has its own configuration of kind analog
(`signoff/efpa_drv_out.toml` and so on) with DRC, LVS and one row on the
cell alone, and `signoff/efpa.toml` simulates the extracted netlists.

`make extracted` also counts each cell's power path from its GDS
(`efpa/power_path.py`, with the Process Specification's sheet, contact and
via resistances of Tables 2.13 and 2.14 at their Max values, and the DC
current densities of Table 2.15 at 105 C) and puts the counted resistance
in series at the cell's pins, so every simulation of a drawn cell carries
its metal as well as its wiring capacitance.

| Cell | Size | Rows of its own |
|---|---|---|
| efpa_drv_out | 2616 um2 | gate edge at most 40 ps, driven by copies of its driving stage; current density within the kit's limit |
| efpa_switch | 93.4 x 494.5 um | lv drain peak at most 1.32 V, pulse-driven; counted path from each DRAIN pin to VSS at most 0.15 ohm; current density within the kit's limit |
| efpa_trim_bank | 14008 um2 | trim step 20 to 45 fF; every plate within 2% in 5 ns of a code change |

Each passes the kit's KLayout DRC and an LVS match and meets its own rows
at every corner (figures in the results below). The switch ties the
substrate in its spine and again outside each drain bus, so no part of
either cascode lies more than 15.8 um from a tie, inside the 20 um of the
kit's latch-up rule LU.b (a figure of the layout script's floorplan). The
kit's DRC deck that `signoff` runs tests LU.b on whole active shapes only,
and passes a shape that comes within 20 um of a tie anywhere along it. A
region check run once on this revision's three drawings, outside CI (N+
active outside NWell less every pSD tie grown by 20 um), left no part. The
planted layout fault (`tests/faults/switch_cascode_gate_open.patch`, the
cascode gates' posts stopped one via short of the VCAS plate) is caught by
LVS in `signoff/efpa_switch.toml`.

![efpa_switch](doc/layout_efpa_switch.png)
![efpa_drv_out](doc/layout_efpa_drv_out.png)
![efpa_trim_bank](doc/layout_efpa_trim_bank.png)

The pictures are drawn by `make layout-png`.

## The model

`efpa/model.py` solves the periodic steady state of one drain by Kee's
linear-algebra method for arbitrary harmonic tuning (Kee's thesis, Chapter
5), with the switch as Ron when on and a linear Cout. The network is given
by the impedance that one drain sees at each harmonic (half the differential
impedance at odd harmonics, the common-mode one at even harmonics), and
above the last given harmonic the drain sees Cout alone. The current into
the switch and Cout then holds only the given harmonics, its on-state RC
response and off-state integral are closed forms, and one linear solve gives
the waveform. The tests (`tests/test_model.py`) reproduce class E (peak
drain 3.562 VDD, peak switch current 2.862 I_DC, shunt C 0.1836/(ωR),
output 0.5768 VDD²/R) and the E/F figures of Kee's paper, Tables II and III.
Because a linear Cout misses the charge that the stack holds below about
1.2 V, `amplifier` averages Cout over the swing that the network
discharges, from the stack's Q(V), and charges the energy left on the drain
and mid node at turn-on to the supply as a loss.

The model bench (`efpa/model_bench.py`, bench `model`) runs at each corner.
It sweeps the extracted switch on at DC (Ron at the model's conduction
peak), ramps the drains of the disabled core at code 0 (Q(V), less the
detector divider's DC current), runs the tanks and balun at f0 to 5f0 (.ac,
schematic passives), solves the model at a duty of 0.5, and simulates the
extracted core at code 0 for 13.4 ns. Its figures named `core_` are the
extracted core's, the rest the model's.

The table below is from the model bench of an earlier revision, before the switch, the output stage, the bank and the balun changed. On this revision's CI run the model agrees with the extracted core within 2.26 points at tt (row model_agreement), and its efficiency is 32.7 to 38.9% over the corners (row model_efficiency).

| Corner | Output power, model / core | Drain efficiency, model / core | Difference | Drain at turn-on, model / core |
|---|---|---|---|---|
| tt | 15.79 / 15.38 dBm | 41.0 / 38.9% | 2.11 points | 0.85 / 0.93 V |
| ss_cold | 15.06 / 14.10 dBm | 40.7 / 38.7% | 1.98 points | 0.80 / 0.89 V |
| ss_hot | 14.11 / 13.29 dBm | 35.5 / 34.0% | 1.50 points | 0.85 / 0.93 V |
| ff_hot | 16.26 / 16.10 dBm | 39.4 / 37.4% | 2.06 points | 0.93 / 1.03 V |

The model's output power reads 0.16 to 0.96 dB high and its turn-on voltage
low, because its switch closes at once while the gate takes 30 to 40 ps, and
its drain efficiency agrees within 2.2 points at every corner. Row
model_agreement (at most 4 points at tt) is met. The project's row
model_efficiency holds the model's efficiency to the 30% of row 2 at every
corner, and the planted fault `tests/faults/tank_l2_resistance_decade.patch`
(the tank's L2 with 4.42 ohm in place of 0.442 ohm, a Q of 1) drops it to
19.9 to 23.3% (the faults check of the same run).

`make model-records` runs the model over VDD_PA and over the code at each
corner (`signoff/records/efpa_model_sweep.toml`, outside CI) and draws the
plot and table below. Its last run was on an earlier revision, before the switch, the output stage, the bank and the balun changed, and it solved every point there. It was not rerun on this revision.

![Model output power and efficiency against VDD_PA](doc/model_supply.png)

Output power and drain efficiency, the model's, at code 0 over VDD_PA and at
the corner's VDD_PA over the code:

| Corner | 0.90 V | 0.95 V | 1.00 V | code 0 | code 8 | code 15 | 3f0 shorted |
|---|---|---|---|---|---|---|---|
| tt | 15.34 dBm, 40.7% | 15.79 dBm, 41.0% | 16.21 dBm, 41.3% | 15.79 dBm, 41.0% | 15.77 dBm, 40.6% | 15.77 dBm, 40.4% | 15.80 dBm, 41.1% |
| ss_cold | 15.06 dBm, 40.7% | 15.49 dBm, 40.9% | 15.89 dBm, 41.0% | 15.06 dBm, 40.7% | 15.04 dBm, 40.0% | 15.03 dBm, 39.8% | 15.07 dBm, 40.9% |
| ss_hot | 14.11 dBm, 35.5% | 14.52 dBm, 35.6% | 14.90 dBm, 35.7% | 14.11 dBm, 35.5% | 14.08 dBm, 34.8% | 14.07 dBm, 34.5% | 14.14 dBm, 35.7% |
| ff_hot | 15.37 dBm, 38.8% | 15.83 dBm, 39.2% | 16.26 dBm, 39.4% | 16.26 dBm, 39.4% | 16.25 dBm, 39.1% | 16.24 dBm, 39.0% | 16.27 dBm, 39.5% |

The code moves the model's efficiency by less than 1 point. With the trap
between the drains the network already shorts 3f0 at every corner, so an
ideal short there adds at most 0.2 points. Before the trap, the same record
put an ideal short at +0.45 dB and +1.8 to 2.3 points at the slow corners,
which is why the trap was added (see the design notes).

## The trim logic through OpenROAD

`flow/run.sh` takes `rtl/efpa_trim_sar.sv` through the stock
OpenROAD-flow-scripts flow on ihp-sg13g2 (`make flow`, bench `flow`), from
synthesis by Yosys's built-in slang front end to the filled layout, on two
threads. It then times the routed block with OpenSTA once with the slow and
once with the fast Liberty, each alone, on the flow's SPEF with a 5%
derate, and `efpa/flow_report.py` prints the route violations and the worse
setup and hold slack of the two corners.

| Figure | Value | Limit |
|---|---|---|
| Route violations | 0 | 0 |
| Setup slack, worse of slow and fast | +0.263 ns (slow) | at least 0 |
| Hold slack, worse of slow and fast | +0.106 ns (fast) | at least 0 |

The block has 15 flip-flops and 126 cells in a 140 x 140 um die (the
platform's power ring sets the size). TRIM_CLK is constrained at 6 ns,
because COMP is taken half a cycle after STROBE and the detector test allows
1 ns for its decision. At 5 ns that path misses setup by 0.26 ns (see the
design notes). The flow takes about 70 s.

## Studies outside CI

| Target | What it runs |
|---|---|
| `make attempt-1`, `attempt-2`, `attempt-3` | The three ZVS attempts, in the switch study (`efpa/stage.py`) |
| `make operating-point` | The search for the least total power at 13 dBm at ss_hot |
| `make crossings` | Each block's shortest bench at the crossings, and the detector test there |
| `make model-records` | The model over VDD_PA, the trim code and an ideal 3f0 short at each corner, its plot and table |
| `make load-mismatch` | The whole core at code 0 into a 2:1 VSWR load at four phases, at tt and ff_hot (the datasheet's table) |
| `make attempt-plots`, `make plots` | The plots above and in the datasheet |

`make crossings` ran at the four crossings of the specification's ranges:
slow and cold at the high supplies (ss_cold_high: ss, -40 C, 1.0 and
1.32 V), fast and hot at the low supplies (ff_hot_low: ff, 85 C, 0.9 and
1.08 V), and the passives against the transistors (ss_hot_bcs and
ff_hot_wcs). Its last run was on an earlier revision, before the switch and
the output stage were redrawn for current density, and it was not rerun on
this one. Its figures then, with the drawn core extracted:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Input stage settling | at most 20 ns | 10.8 ns | ff_hot_wcs |
| Input stage phase margin | at least 60 deg | 70.6 deg | ss_cold_high |
| Output stage gate edge | at most 40 ps | 41.1 ps, missed | ss_hot_bcs |
| Switch lv drain peak | at most 1.32 V | 1.13 V | ff_hot_wcs |
| Trim step | 20 to 45 fF | 27.7 to 35.4 fF | every crossing |
| Balun 2f0 balance | at most 1% | 8e-9 % | every crossing |
| Detector decision point at the drain | 80 mV within 40 mV | 88.7 mV (+8.7) | ss_cold_high |

Only the output stage's edge missed there, by 1.1 ps at ss_hot_bcs. It is
listed in `signoff/pending`. The whole amplifier (pa), the trim sweep and the model
bench were not run at the crossings.

## Simulation cost

pa runs 71 ns of simulated time, about 7.5 s of CPU per simulated ns at tt
with the extracted core, at four corners, in eight mismatch samples at tt.
trim_sweep runs two parts of eight codes (60 ns each, 6 ns a code) and a
search run (58 ns) side by side, about 1,000 s of CPU a corner. The model
bench runs its stack (an 11 ns ramp), network and core (13.4 ns) side by
side, about 90 s of CPU a corner. The mode bench runs 81 ns, 240 to 283 s
of CPU a corner in this revision's CI run. The ramp bench runs three runs of
14, 14 and 12 ns, about 120 s of CPU a corner (measured on an earlier
revision).
The idle bench runs 12 ns, driver 30 ns and an .ac sweep, mismatch 14 ns
and four .ac points, the bank's settling bench 17 ns, and the analog
configurations' other benches 6 to 10 ns. The flow takes about 70 s on two
threads.

The last `.ci/run` on a clean clone took 2,443 s (41 minutes) of wall time
on 8 cores, over the 30 minutes that CI aims at; its `signoff run` of
`signoff/efpa.toml` took 2,225 s. It ran on the design of this revision,
before the documents and plots were brought up to date, which touches
nothing that CI runs.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `efpa_driver`, `efpa_core` above them |
| `spice/passives/` | Tank and balun models, inductors with Q = 10 |
| `layout/` | Layout scripts of the drawn core, the picture script and the extraction set-up |
| `rtl/efpa_trim_sar.sv` | Trim search |
| `flow/` | OpenROAD flow settings, constraints, the flow script and its timing script |
| `tb/` | Icarus bench of the search and its co-simulation check |
| `benches/` | ngspice benches, the design biases, the d_cosim wrapper and the pa fixture |
| `efpa/` | Waveform model and its bench, trim sweep, switch study, passives and bank measurements, flow report, finger gathering, ngspice runner |
| `tests/` | Project tests, cases and planted faults |
| `signoff/` | Sign-off configurations, locked limits, the crossings, the model records and the open items |
| `doc/` | Datasheet, test procedure, plan review, design notes, attempt records, plots and their scripts |
