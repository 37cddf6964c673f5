# utility bias sizer

One Python tool that characterises the IHP SG13G2 devices, then sizes, netlists, simulates, lays out
and signs off the reference and bias generator that sits beside the logic on every SG13G2
mixed-signal chip. The block is a Banba low-voltage bandgap on npn13G2 and rppd, a current generator
(an OTA forces Vref across a resistor; 50 µA master), start-up/power-down, and cascode distribution
(4 × 10 µA sinks, 2 × 10 µA sources).

## Two commands on a fresh machine

```sh
make            # installs .venv (+ .venv-pex for extraction), then runs the main job on the default design
make test       # unit tests + the CI gate (short forms); .ci/run calls this
```

`make` characterises the devices and sizes the block for `specs/bias_top.yaml`. It then runs every
bench over all corners, lays out the block, and runs the kit's DRC and LVS and the guard-ring checker.
It writes the mismatch report (`build/reports/mismatch.md`). Last come RC extraction, the short benches on the extracted netlist, and the spec table. The table has
a schematic column and an extracted column, with the brief's and the paper's figures beside ours.

## The circuit (`src/bias_sizer/circuits/bias_top.sp.j2`)

Ports: `VDD VSS VSSM PD VREF ISNK1..4 ISRC1..2`. `VSSM` is the return of the master current (the
benches measure Imaster there). `PD` high switches the block off. The subcircuit `bias_top` in
`build/sizing/bias_top.sp` can be used on its own from any ngspice deck.

- **Banba core:** P2–P4 (gm/ID 10, L 10 µm) with cascodes, R1 = R2 in rppd, R3, R4.
  Q1 = 32 separate npn13G2, Qn = 256 (n = 8, common centroid with a dummy ring).
- **OTA:** a telescopic OTA with its inputs at 3/4 taps of R1/R2. It is biased by a
  weak-inversion β-multiplier, so no bias current comes from outside the block.
- **Current generator:** a 5-transistor OTA forces Vref on Rset (rppd). A cascoded PMOS master
  (5 units) sets 50 µA.
- **Distribution:** 2 PMOS-cascode sources and 4 NMOS-cascode sinks, each 10 µA.
- **Start-up and power-down:** a Vref sense drives an injector into Va. Power-down switches sit on
  every gate.
- **cmim capacitors:** a Vref filter, and gate-to-VDD caps on the core gate, the master gate and the
  PMOS cascode gate.

Why each piece is drawn this way, with the measured reason, is in `docs/design-notes.md`. The sizing
equations (the brief's equation, the mismatch budget, the headroom checks) are in
`src/bias_sizer/sizing/design.py`. Every `bias-sizer size` run writes a sizing report to
`build/sizing/sizing_report.md`.

## The flow, one folder per step (`src/bias_sizer/`)

| step | folder | command |
|---|---|---|
| kit binding (paths, forced `PDK=ihp-sg13g2`, corner names) | `kit/` | `bias-sizer corner ss/wcs/bcs` |
| device characterisation (npn13G2 VBE/ΔVBE/mismatch, rppd/rhigh/rsil TC and spread, lv MOS gm/ID, cmim) | `characterise/` → `data/characterisation/` | `bias-sizer characterise [--short]` |
| sizing (equations from the brief, then an ngspice trim) | `sizing/` | `bias-sizer size --spec specs/bias_top.yaml` |
| circuit template (jinja2 SPICE) | `circuits/` | (rendered by `size`) |
| bench templates and measurement | `benches/` | `bias-sizer verify [--short] [--view extracted]` |
| mismatch: budget by device, Monte Carlo by class, area the row needs | `benches/mismatch.py` | `bias-sizer mismatch` |
| the one ngspice runner and result reader | `sim/` | (used by every step) |
| spec table and checker | `specs/` (code) and `specs/*.yaml` (data) | `bias-sizer check --view both` |
| layout (laygo2 grids, SG13_dev PCells, generators, ring checker, layout faults) | `layout/` | `bias-sizer layout`, `bias-sizer rings` |
| DRC, LVS, extraction, netlist faults | `verify/` | `bias-sizer drc`, `lvs`, `pex`, `faults` |
| reports: CI gate, benchmark | `reports/` | `make test`, `make bench` |
| flow order | `flow.py` | |

Each step writes under `build/`, which is git-ignored. It also merges its measured figures into
`build/results/<view>.json`, and `bias-sizer check` prints the table from there. A row that was not
measured prints "not measured", never PASS.

## Specification

`specs/bias_top.yaml` holds every row of the customer's table plus the rows of use cases 2–5. Each
row carries the brief's figure and, where the paper gives one, the paper's (630 mV, 29 ppm/°C,
50.2 µA, 0.038 mm²).

Milestone 1 (`docs/milestone1-hand-analysis.md`) confirmed every row except one: **master current
over corners, 50 µA ±8 % → ±12 %**. The reason is that the characterised corner spread of the
tightest kit resistor (rppd) is ±9.9 %, and an untrimmed resistor-defined current cannot beat it. The
revision, with its old value, new value and reason, is in the spec file; the table has been fixed
since then.

`specs/variants/vref055.yaml` is a second spec (0.55 V, 40 µA) that the sizing must also meet.

### How the transient figures are measured

- **Ripple:** a 100 mV square wave with 1 ns edges on VDD, at 50 MHz and at 1 MHz.
  - Vref is taken as it is.
  - Each output current is taken as a 20 ns trailing average. The 1 ns edge pushes a displacement
    charge through each output's drain junction (a spike of 9–14 % for about 1 ns), and a biased
    circuit sees the average, not the spike.
  - The row is the peak deviation of that average from the settled mean. The instantaneous peak is
    printed beside it as `ripple_iout_inst` (info).
- **Start-up:** VDD ramps in 1 µs, 10 µs, 100 µs and 1 ms, with every port at 0 V at t = 0 (UIC).
  The time counted is from the end of the ramp until Vref and Imaster stay within 1 % of their final
  value. A state that has not settled, or is stuck at zero current, counts as infinite.

## Results of the default design

The 8-core CI gate runs the schematic short form (typ, ss/wcs/wcs, ff/bcs/bcs; −10/27/100 °C;
1.08/1.32 V; 10-run MC) and the extracted short form. The column "schematic, full" is the
`make signoff` run: all 45 MOS×HBT×RES corners × 3 supplies, with the 40-run MC. The extracted
column covers the three corners at 1.08 V for DC, and typ at 27 °C and 1.2 V for AC and transient. A
full-corner extracted run was not made.

| row | limit | brief | paper | schematic, CI short | schematic, full (signoff) | extracted, CI short |
|---|---|---|---|---|---|---|
| supply | 1.08..1.32 V | 1.08 to 1.32 V | - | all points regulate | all points regulate (45 corners) | all points regulate |
| Vref lowest | ≥ 0.570 V | 0.60 V ±5 % | 630 mV | 0.5968 (ff/bcs/bcs, 100 °C, 1.08 V) | 0.593 (ff/bcs/wcs, 100 °C, 1.08 V) | 0.5973 (ff/bcs/bcs, 100 °C, 1.08 V) |
| Vref highest | ≤ 0.630 V | 0.60 V ±5 % | 630 mV | 0.6039 (ss/wcs/wcs, 100 °C, 1.32 V) | 0.6077 (fs/wcs/bcs, 100 °C, 1.32 V) | 0.6045 (ss/wcs/wcs, 100 °C) |
| box TC, −10..100 °C | ≤ 40 ppm/°C | ≤ 40 ppm/°C | 29 ppm/°C | 19.8 (ss/wcs/wcs, 1.08 V) | 37.8 (fs/wcs/bcs, 1.2 V) | 21.2 (ss/wcs/wcs) |
| Imaster lowest | ≥ 44 µA (M1: 46 → 44) | 50 µA ±8 % | 50.2 µA | 44.98 (ss/wcs/wcs, 100 °C) | 44.18 (ff/bcs/wcs, 100 °C, 1.08 V) | 44.59 (ss/wcs/wcs, 100 °C) |
| Imaster highest | ≤ 56 µA (M1: 54 → 56) | 50 µA ±8 % | 50.2 µA | 55.25 (ff/bcs/bcs, −10 °C) | 55.94 (fs/wcs/bcs, −10 °C, 1.32 V) | 54.62 (ff/bcs/bcs, −10 °C) |
| Imaster over T at typ | ≤ 2 % | ±2 % | - | 1.27 % | 1.27 % | 1.21 % |
| **3σ Vref mismatch** | ≤ 1.5 % | ≤ 1.5 % (40-run MC) | - | **2.19 % FAIL** (10 runs) | **2.59 % FAIL** (40 runs, seed 1) | **3.18 % FAIL** (10 runs); 2.98 % (40 runs, seed 1, 1.2 V, 850 s) |
| Iq excl. copies | ≤ 100 µA | ≤ 100 µA | - | 90.5 (ff/bcs/bcs, 90 °C) | 91.9 (ff/wcs/bcs, 100 °C) | 89.6 |
| area (layout bbox) | ≤ 0.04 mm² | ≤ 0.04 mm² | 0.038 mm² | 0.0384 (177.9 × 215.7 µm) | 0.0384 | 0.0384 |
| npn junction max | ≤ 1.5 V | ≤ 1.5 V | - | 0.65 | 0.65 | 0.65 |
| PSRR 10 kHz | ≥ 50 dB | ≥ 50 dB | - | 53.1 (ss/wcs/wcs, 27 °C, 1.08 V) | 53.1 (same point) | 54.8 (typ) |
| PSRR 10 MHz | ≥ 25 dB | ≥ 25 dB | - | 45.0 | 44.5 (fs/wcs/bcs, 100 °C) | 39.3 |
| phase margin, bandgap loop | ≥ 50° | ≥ 50° | - | 55.2 (ff/bcs/bcs, −10 °C, 1.32 V) | 52.6 (ff/wcs/wcs, −10 °C, 1.32 V) | 58.5 |
| phase margin, current generator | ≥ 50° | ≥ 50° | - | 81.9 | 81.6 | 81.6 |
| ripple: outputs (20 ns avg) | < 1 % | < 1 % | - | 0.95 (isrc1, ss/wcs/wcs, −10 °C, 1 MHz) | 0.97 (isrc1, typ, 27 °C, 1.08 V, 1 MHz) | 0.33 |
| ripple: Vref | < 1 % | (issue 4) | - | 0.38 | 0.53 | 0.52 |
| Rout to 0.35 V compliance | ≥ 1 MΩ | ≥ 1 MΩ | - | 1.76 (isnk3, ff/bcs/bcs, 100 °C) | 1.74 (isnk2, ff/bcs/bcs, 100 °C, 1.08 V) | 4.0 |
| start-up to 1 % | ≤ 20 µs | ≤ 20 µs | - | 7.8 (ss/wcs/wcs, 100 °C, PD release) | 8.3 | 7.1 |
| no zero-current state | yes | yes | - | yes | yes | yes |
| PD supply current | ≤ 1 µA (stated) | (issue 4) | - | 0.37 µA | 0.37 µA | 0.014 µA |
| DRC / LVS / rings | 0 / match / pass | clean | - | 0 / match (107 devices) / 4 checks pass |  | same layout |

Plots of the full form are in `docs/plots/` (Vref and Imaster over temperature at all corners, MC
histogram, PSRR, loop gain, ripple, Rout, start-up), and the layout is in `docs/bias_top_layout.png`.
The 45-corner run takes 1164 ngspice runs, 756 s on 6 cores. Its transients run at typ and the two
short-form extremes. A separate transient run covered the eight corners {ss, ff, sf, fs} ×
{wcs/wcs, bcs/bcs} at −10 and 100 °C, 1.08 and 1.32 V (306 runs, 245 s) and found:
- ripple on the outputs: 0.95 % (isrc1, ss/wcs/wcs, −10 °C, 1.08 V, 1 MHz);
- ripple on Vref: 0.41 %;
- Rout: 1.74 MΩ;
- start-up: 9.2 µs at most (fs/wcs/wcs, 100 °C, PD release);
- the zero state is always left.

This run is done with `benches.measure.run_suite(..., full_transients=True)`. The earlier box TC readings of 48–79
ppm/°C at ff/bcs/wcs were DC-sweep artefacts (`docs/design-notes.md` §3); fresh ops give 37.8.

**Open shortfall: Vref mismatch.** The brief asks for 3σ ≤ 1.5 %. We measure 2.59 % on the
schematic and 2.98 % on the extracted netlist in the 40-run form (seed 1). The 10-run CI form gives
2.19 % and 3.18 %. `bias-sizer mismatch` (report: `docs/mismatch-report.md`) shows where the spread
comes from.

- A Monte Carlo with one device class's mismatch at a time gives: MOS alone 1.69 %, HBT alone
  1.22 %, resistors alone 1.67 %. Each of these is more than half the limit.
- The per-device budget predicts 2.64 %. It splits as npn 2.72 mV, MOS 2.98 mV and resistors
  3.40 mV of sigma.
  - The resistor share is nearly all the ratio of the R1/R2 taps that feed the OTA (an input
    offset of Va·(1−x)·dR/R).
  - The npn share is the kit's fixed 10 % area sigma per npn13G2 instance, which only the unit count
    averages.
- The report also takes every device's layout footprint and assumes each term's variance falls as
  1/area. With the best split of area between the terms, 1.5 % needs 37,300 µm² of devices. Today
  there are 20,200 µm². That is a block of at least 0.062 mm², against the 0.04 mm² row.

The two rows conflict for this topology on this kit, and the design keeps the area row. The table
prints the mismatch row as FAIL in both views. The CI gate reports it and fails on any other row that
does not pass.

Two routes would bring the bound near 0.042 mm² (`docs/design-notes.md` §4):
- an OTA that needs no input taps;
- a rebalanced area split: fewer npn units, more resistor and OTA area.

Neither has been tried on the circuit.

## Targets

- `make test` / `.ci/run`:
  1. Unit tests (`pytest -m "not slow"`).
  2. `reports/ci.py`: size, short benches on the schematic, layout, DRC, LVS, ring checker,
     extraction, short benches on the extracted netlist.
  3. The spec table: every row must PASS in both views, except the listed open shortfall.
  4. The nine planted faults, each of which must be caught.

  It ends with `N passed, M failed` and the wall time.
- `make signoff`: the schematic at all 45 corners × 3 supplies with the 40-run Monte Carlo (it
  writes the plots to `docs/plots/`), the slow tests (second spec's layout DRC/LVS, extraction), the
  mismatch report (copied to `docs/mismatch-report.md`), then the extracted short form. A
  full-corner extracted run would take hours (each extracted job costs 10–30× a schematic one) and
  is not made.
- `make bench`: wall times, with 1 worker versus all.

### Wall time of `bash .ci/run` from a fresh clone

Measured on this machine from a fresh clone of commit `b60b443` (`git clone . /tmp/x && cd
/tmp/x && taskset -c 0,1 bash .ci/run`). Other simulations were running on the other six cores at
the same time.

| step | 2 cores (`taskset -c 0,1`) | 8 cores (gate only, earlier commit) |
|---|---|---|
| install (.venv, .venv-pex) + unit tests (102, `-m "not slow"`) | 253 s (unit tests 201 s) | – |
| size (default spec: hand equations + ngspice trim) | 28 s | 17 s |
| short benches, schematic (91 runs; DC points as fresh ops) | 207 s | 51 s |
| layout / DRC (full deck, 0) / LVS (match) / rings | 50 / 108 / 12 / 2 s | 21 / 70 / 9 / 2 s |
| RC extraction (kpex R with TICER + CC) | 448 s | 344 s |
| short benches, extracted (11 runs) | 397 s | 154 s |
| extraction not vacuous (counts + 2 deliberate parasitics) | 272 s | – |
| planted faults (9, all caught) | 329 s | 233 s |
| **total** | **2107 s (35 min)**, limit 60 min | 899 s (gate) |

`make signoff` is not part of CI: the 45-corner schematic form takes 756 s on 6 cores, and the
40-run extracted MC takes 850 s.

## Planted faults

`faults/faults.yaml` lists every fault as data: a small edit of a copy of the generated netlist or
GDS, and the check that must catch it (a spec row, LVS, DRC or the ring checker).

| fault | caught by |
|---|---|
| n set to 1 | spec: Vref, box TC |
| R4 halved | spec: Vref |
| a distribution cascode shorted | spec: Rout |
| start-up branch opened in the layout | LVS |
| a net shorted in the layout | LVS |
| a net opened in the layout | LVS |
| a key device mis-sized in the layout | LVS |
| logic-side guard ring deleted | ring checker |
| a resistor spacing cut | DRC |

A fault counts as caught only when its check fails on the faulted copy and passes on the clean
design.

## Where a named package was replaced or complemented

- **laygo2:** used for the grids (placement and Metal1–Metal5 routing grids derived from the kit's
  rule deck) and for grid checks. Three things were done with `klayout.db` instead:
  - its GDS export writes wrong units and ignores transforms;
  - its templates cannot carry real PCell geometry, so `klayout.db` instantiates the kit's SG13_dev
    PCells at the grid positions;
  - routes, vias, rings, gate contacts and the cap shields are drawn with `klayout.db` as well.

  Details are in `docs/layout-notes.md`.
- **spicelib:** not used (and not installed) to run or read ngspice. One small runner (`sim/runner.py`) runs batch
  ngspice with the kit's `.spiceinit` and reads `wrdata` tables. This avoids spicelib's
  compatibility-mode problems with the kit libraries noted in `kit-notes.md`.
- **optuna, scipy:** not used, and not installed. The ngspice-in-the-loop trim (`sizing/refine.py`)
  has two integer-grid variables (the R3 and R4 segment lengths). So it is a deterministic candidate
  search instead:
  - each round predicts R3/R4 from the last simulated TC slope and Vref;
  - it simulates that prediction and one grid step either side, in parallel;
  - the budget is `REFINE_ROUNDS` = 4, and the best so far is printed each round.

  It converges in 3–4 rounds, where a sampler would need tens of trials.
- **Extraction:** KLayout-PEX 0.6.12, in a Python 3.12 venv `.venv-pex` set up by
  `scripts/install_pex.sh`.
  - kpex's SG13G2 tech file has no layer for the npn emitter window. A copy with that layer declared
    pin-only is generated at run time into `build/`.
  - kpex runs twice, `--mode R --reduce ticer` for the wire resistance and `--mode CC` for the
    capacitance, and the two results are merged. The single RC mode took over 8 minutes on the
    block.
  - Net names are mapped back to the schematic's through the LVS cross-reference, and the ports
    are reordered to the schematic's. Magic was not needed.
