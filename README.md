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
It writes the mismatch report (`build/reports/mismatch.md`). Last come RC extraction, the short
benches on the extracted netlist, and the spec table. The bench steps go on past a FAIL row; the
final `check` prints the table and the unmet list, and exits non-zero while a row FAILs (today the
rows in `specs/unmet.yaml`) or is not measured. The table has a schematic column and an extracted column, with the
brief's and the paper's figures beside ours.

## The circuit (`src/bias_sizer/circuits/bias_top.sp.j2`)

Ports: `VDD VSS VSSM PD VREF ISNK1..4 ISRC1..2 TRIMI0..TRIMIn TRIMV0..TRIMVm`. `VSSM` is the return
of the master current (the benches measure Imaster there). `PD` high switches the block off.
`TRIMI<k>` and `TRIMV<k>` are the trim codes (1.2 V logic levels, LSB first; 3 bits each for the
default spec, default code 4 = untrimmed). The subcircuit `bias_top` in `build/sizing/bias_top.sp`
can be used on its own from any ngspice deck. It is the one netlist of the block: the benches
simulate it, and the layout, the LVS schematic and the extraction are drawn from it, trim DACs
included.

- **Banba core:** P2–P4 (gm/ID 10, L ~15 µm) with cascodes, R1 = R2 in rppd (32 segments each),
  R3, R4. Q1 = 24 separate npn13G2 Nx=1; Qn = 60 separate npn13G2 **Nx=10** (n = 25). The kit
  gives every npn instance one 10 % area draw whatever its emitter count, so Qn is built from
  few wide units and the footprint goes to Q1's count. The array is a column-typed common
  centroid with a full dummy ring.
- **OTA:** a telescopic OTA with its inputs at 7/8 taps of R1/R2. It is biased by a
  weak-inversion β-multiplier, so no bias current comes from outside the block.
- **Current generator:** a 5-transistor OTA forces a tap of the Vref ladder on Rset (rppd). A
  cascoded PMOS master (5 units) sets 50 µA.
- **Trim DACs** (`circuits/trim_dac.sp.j2`, sized by `sizing/trim.py`): R4 is a tapped rppd ladder,
  and both DACs are Kelvin taps on it, chosen by binary trees of sg13_lv transmission gates. TRIMV
  picks the tap that drives the VREF pin; TRIMI picks the tap the current generator forces across
  Rset. No DC current flows through a switch, so its resistance and its spread over corners and
  temperature are not in the step. Every ladder segment has R4's length, so R4's TC is kept: the
  contact heads drift less than the body (a 5.4 µm rppd segment 129 ppm/°C, a 27 µm one 172 ppm/°C),
  and segments are made different in resistance by their width. The TRIMV steps are finer than a
  segment: a string of 8 unit segments across the top two coarse ones interpolates them. The
  switches are narrow (W 0.3 µm): their junction leakage flows into the ladder and grows with
  temperature (W 2.4 µm tilted Vref by 2.2 ppm/°C at ss/wcs/bcs).
- **Distribution:** 2 PMOS-cascode sources and 4 NMOS-cascode sinks, each 10 µA.
- **Start-up and power-down:** a Vref sense drives an injector into Va. Power-down switches sit on
  every gate.
- **cmim capacitors:** a Vref filter, and gate-to-VDD caps on the core gate, the master gate and the
  PMOS cascode gate.

Why each piece is drawn this way, with the measured reason, is in `docs/design-notes.md`. The sizing
equations (the brief's equation, the mismatch budget, the headroom checks) are in
`src/bias_sizer/sizing/design.py`. Every `bias-sizer size` run writes a sizing report to
`build/sizing/sizing_report.md`.

**How the sizing sets the device areas.** The Vref mismatch row and the area row pull against
each other, so the sizing splits the mismatch budget explicitly (`sizing/allocation.py`).
- Each device group carries a share c_i/A_i of the Vref variance. The groups are the npn pair, the
  OTA input pair, the OTA loads, P2–P4 and the core resistors; c_i comes from the brief's
  equation.
- Each µm² of a group costs w_i µm² of block, measured on generated layouts.
- The least block area for the target sigma is A_i ∝ √(c_i/w_i), within bounds. The phase margin
  caps the OTA input pair and holds the OTA loads.
- When that area exceeds the block's allowance, the split is scaled to the allowance and the
  report says which sigma it reaches. For the default spec that is what happens (see "Vref
  mismatch (unmet)" below).

## The flow, one folder per step (`src/bias_sizer/`)

| step | folder | command |
|---|---|---|
| kit binding (paths, forced `PDK=ihp-sg13g2`, corner names) | `kit/` | `bias-sizer corner ss/wcs/bcs` |
| device characterisation (npn13G2 VBE/ΔVBE/mismatch, rppd/rhigh/rsil TC and spread, lv MOS gm/ID, cmim), −40..125 °C or the spec's wider range | `characterise/` → `data/characterisation/` | `bias-sizer characterise [--short] [--spec F]` |
| sizing (equations from the brief, then an ngspice trim) | `sizing/` | `bias-sizer size --spec specs/bias_top.yaml` |
| circuit template (jinja2 SPICE) | `circuits/` | (rendered by `size`) |
| bench templates and measurement | `benches/` | `bias-sizer verify [--short] [--view extracted]` |
| mismatch: budget by device, Monte Carlo by class, area the row needs | `benches/mismatch.py` | `bias-sizer mismatch` |
| the one ngspice runner and result reader | `sim/` | (used by every step) |
| spec schema, table and checker, the spec against the brief, the one unmet list | `specs/` (code: `schema.py`, `table.py`, `brief.py`, `unmet.py`) and `specs/*.yaml` (data) | `bias-sizer check --view both`, `bias-sizer unmet [--release]` |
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

**Every limit is the brief's own figure.** `specs/brief.py` reads the brief and compares it with the
spec file: every limit, the temperature and supply ranges, the VDD ramp times, the ripple amplitude
and edge, the settling band, the compliance voltage, the number and size of the outputs and the
Monte Carlo run count (45 entries from 19 statements). The CI's first step prints that comparison,
and a test changes each figure in a copy of the spec and expects a difference. The brief is read from
`../shared/refs/brief.md`, or from `tests/fixtures/brief.md`, a byte copy made by `make brief-copy`,
which also records its SHA-256 (`tests/fixtures/brief.md.sha256`). A test and the CI's first step
compare the copy with that record on every run, and byte for byte with the original wherever it is
on the machine: beside this checkout, or beside the checkout a clean clone was made from. A missing
copy, a missing or garbled record, or one changed byte fails. The bench conditions (ramps, ripple, settling band,
compliance, Monte Carlo runs and seed) come from the spec's `design:` block.

No limit is revised or eased: a spec with `revisions:` or an unknown key is refused. The master
current stays at the brief's **50 µA ±8 % (46–54 µA)**. Milestone 1
(`docs/milestone1-hand-analysis.md` §3) showed that no untrimmed design holds it: the characterised
corner spread of the tightest kit resistor (rppd) is ±9.9 %. So the master-current rows are judged
after one trim (below), with the untrimmed span printed beside them; the Vref rows stay untrimmed,
as the brief writes.

### The trim (issue 15)

**The sizing rule** (`sizing/trim.py`, `dac_rule`; `bias-sizer size` prints it in
`build/sizing/sizing_report.md` with the reason for each figure):
- range (each side of the default code) = (process spread at 27 °C over the sizing's corner sweeps
  + mismatch 3σ from the device budget) × 1.15;
- step ≤ the spec window − the drift over temperature and supply from the trim point (after one
  trim the error is drift + LSB/2, and LSB/2 takes half of what the window leaves);
- for Vref also step ≤ √12 · (3σ row)/3: a trimmed spread is the quantisation, σ = LSB/√12;
- bits: the fewest whose 2^(N−1) − 1 codes above the default reach the range; then the step is the
  range over those codes.

For the default spec: TRIMI (Imaster, ±8 %): drift 1.56 %, process 12.15 %, mismatch 1.85 % →
range ±16.1 %, step ≤ 6.44 %, **3 bits, LSB 5.38 %**. TRIMV (Vref, ±5 %, 3σ row 1.5 %): drift
0.32 %, process 1.08 %, mismatch 1.63 % → range ±3.1 %, step ≤ 1.73 %, **3 bits, LSB 1.04 %**. A
40 µA ±5 % spec (`tests/cases/spec_imaster40_5pct.yaml`) gets TRIMI 4 bits with a finer step (the
CI's re-target step checks it).

**The trim procedure is a bench** (`benches/trim.sp.j2`): at 27 °C and the nominal supply, at every
corner the suite visits, each DAC steps through all its codes (the other at its default). The code
nearest the target is chosen, and every other bench then runs at that corner's codes. The DC bench
runs twice: at the default codes (the untrimmed block: the Vref rows, and the untrimmed master
current printed as `imaster_untrimmed`) and at the trimmed codes (the master-current and delivered
rows, and the trimmed Vref as information). The Monte Carlo trims each run from its own operating
point: the taps carry no DC current, so one operating point gives every code's Vref exactly, and
every code's Imaster through the current generator's offset. The per-corner table (code needed,
untrimmed and trimmed value, LSB, DNL, INL, reach) is written to `build/reports/trim_schematic.md`.
The rows `trim_monotonic` (smallest step > 0 LSB at every corner) and `trim_range` (the range
reaches beyond the target at both ends at every corner) gate the DACs; DNL and INL print as
information. The planted fault `trim_switch_stuck_on` shorts one switch of the TRIMI tree.

**The trim after extraction.** The DACs are drawn (below, "Layout of the trim DACs"), so the
extracted netlist has the trim ports and the same procedure runs on it: the trim bench at 27 °C and
1.2 V at every corner the extracted short form visits (typ, both extremes and the two HBT/RES
pairs), the code chosen from the extracted figures, and the extracted DC bench at the default and at
the chosen codes. The extracted master-current, delivered-current and trim rows are judged on those
figures (`build/reports/trim_extracted.md` has the per-corner table). The extracted netlist names its
devices after the layout, so the extraction step writes the schematic's tap nodes into the drop-in
as `* TRIM_TAPS` lines (their nets keep the schematic names through the LVS cross-reference); the
Monte Carlo trims each extracted run from them. A tap node a run did not write fails the trimmed row
(never a 0 V reading).

### Layout of the trim DACs

- **Ladder:** resistor arrays are planned per segment length, so the R4 ladder (20 coarse segments
  of three widths and the 8-segment interpolating string, all 27.09 µm) is one array. Each run of one
  width is a pattern letter, interleaved over the rows with a dummy at both ends of every row like
  the other arrays; each column pitch is the least its two neighbours need, every segment centred in
  its column. The TRIMI and TRIMV taps are ports of the array, reached on their joint's Metal2 strap.
- **Switches:** one CMOS switch cell per DAC (`layout/cells/cmos_rows.py`): the transmission gates
  and the code inverters as columns of an NMOS row (ptap1 ring) and a PMOS row (NWell + ntap1 ring),
  each device with the schematic's W 0.3 / L 0.13 µm, `ng` 1, `m` 1. Mux nodes and inverter outputs
  stay inside the cell (Metal3 verticals); the taps, the code bits, the output and the rails are
  its ports.
- **Pins:** every port of the block, the trim ports `TRIMI0..2` and `TRIMV0..2` beside the others,
  is a Metal5 pin on the block's edge: a Metal5 line from the net's track to the nearer of the north
  and south edges (the top or the bottom of the cells), at a free x as the router's vertical joins
  find one. VREF and the TRIMV bits leave south, the others north.
- **Faults:** `trim_switch_gate_opened` (one switch's gate contacts removed) and
  `ladder_segment_shorted` (a Metal1 strap across one TRIMI step segment) are planted in the layout
  and caught by LVS.

Where the brief writes "less than" (the output ripple, "< 1 %") the row is strict: 1.00 % FAILs.

`specs/variants/vref055.yaml` is a second spec (0.55 V, 40 µA ±8 %) that the sizing must also meet.

### Re-targeting: the spec's schema (`specs/schema.py`)

A designer re-targets the block by editing the spec; the tool honours each key or refuses it with
one line and exit code 2, before anything is simulated.
- **Every `design:` key is known, typed and has a unit.** A bare number is in the unit the key's
  name ends in (`vref_v` in V, `imaster_a` in A, `ramp_min_s` in s, `temp_min_c` in °C); text with
  a unit is converted (`600 mV`, `50 uA`, `-40 C`, `1 %`). A unit of another quantity
  (`vref_v: 50 uA`) is refused, and so is a number outside the key's plausible range on this kit
  (`vref_v: 600`, meant as mV: "outside 0.3..1 V"). Keys the file leaves out take the brief's
  figure.
- **Ranges:** `vdd_min_v <= vdd_nom_v <= vdd_max_v` with min below max; `temp_min_c` below
  `temp_max_c`, and the range holds 27 °C (the trim and reference temperature); `ramp_min_s <=
  ramp_max_s`; a row's `min <= max`. The supply row must be the design's supply range, and a row
  centred on a design value (`target: vref_v`, `imaster_a`, `icopy_a`) must hold it: a variant that
  moves Vref states its own window.
- **Rows:** the unit must be a unit of the measured quantity (the key's name says which:
  `box_tc_ppm` is ppm/°C, `imaster_a` is A); the scale follows from the unit, and a stated `scale`
  that disagrees is refused; a measured key no step produces is refused.
- **`resistor: rppd | rhigh | auto`** chooses the core resistors R1..R4 (the brief: "rppd or rhigh").
  The sizing uses that type's own characterised data: sheet resistance, end resistance and ΔW for
  the lengths, ratio mismatch for the allocation, corner spread and TC for the quiescent current at
  the worst resistor corner. `auto` sizes both and keeps the lower predicted Vref sigma at the
  block's area allowance; the report says why (default spec: rppd, 3.26 mV against rhigh's 4.22 mV).
  Rset and Rb stay rppd whatever the core uses: the master current must hold ±2 % over temperature,
  and rhigh drifts −2300 ppm/°C.
- **`corners: {full, short, short_dc}`**: the full form's corners (`all` = 45) and the short
  form's (AC and transients; DC also at `short_dc`). Every name is checked against the kit's corner
  table; the short form must hold typ and at least two corners with every device class at an
  extreme (the brief's acceptance).
- **`temp_min_c`/`temp_max_c`** reach the characterisation (`make characterise` covers the spec's
  range; the committed data covers −40..125 °C, the fits are taken over −10..100 °C), the sizing
  (VBE slope for R2/R3, the headroom at the cold end, the trim sweeps, the corner sweeps), every
  bench (DC sweep over the range, AC and transients at both ends) and the row texts. A lookup outside
  the characterised range is refused, never extrapolated.
- **`mc_runs`, `mc_seed`, `vdd_*`, ramps, ripple, settle band, compliance, `logic_side`** reach the
  benches, the mismatch report, the planted-fault benches and the layout's logic-side ring.

**A variant prints its own targets.** The table has a `target` column (the row's design value and
window, e.g. `0.55 V +-5 %`); the brief's and the paper's columns are printed only for a spec that
agrees with the brief (`specs/brief.py`).

**The Monte Carlo row beside the device budget.** The sizing's per-device budget (typ, 27 °C) is
the information row `vref_mismatch_budget`, and both rows print the ratio of the Monte Carlo to the
budget with the 95 % range of an n-run sample sigma (0.78..1.22 for 40 runs). The row is still
judged on the 40-run figure the brief names; a draw outside that range is marked OUTSIDE.

**The sizing predicts the box TC over the corners**, by hand (HBT × RES corners with the typ trim)
and by quick DC sweeps of the sized block at the short-form DC corners and both supply ends. When
the typ trim leaves a corner above the row, R2/R3 is balanced over the corners (a change of R2/R3
adds the same PTAT slope at every corner) and R4 re-trimmed; when no R2/R3 brings every corner
within the row, the spec is refused naming `box_tc` (the design and report stay in `build/sizing`).
CI holds those sweeps against the DC bench at the same corner and supply (within 0.5 ppm/°C; they agree to 0.03) and
the hand Iq at the worst resistor corner against the bench's highest Iq (within 3 %).

The re-targeted specs in `tests/cases/`, all sized in full by the CI gate:

| spec | outcome |
|---|---|
| `spec_t40_125.yaml` (−40..125 °C) | another design: VBE at −40 °C (wcs) leaves 371 mV of headroom, so P2..P4 get 226 mV of VSD instead of 250; the typ trim left ss/wcs/bcs at 42.9 ppm/°C, the corner balance brings the worst corner to 38.2 ppm/°C (typ 7.8). Verified over −40..125 °C (short form, see below) |
| `spec_rhigh.yaml` (R1..R4 rhigh) | refused, naming `box_tc`: with R2/R3 balanced the sized block reads 50.0 ppm/°C at ff/bcs/wcs (typ 3.2): rhigh's ±25 % corner spread moves the diode current and tilts VBE. It also predicts σ(Vref) 4.22 mV (3σ 2.1 %) |
| `spec_vref055.yaml` (0.55 V) | another design (R4/R2 smaller), its own ±5 % window |
| `spec_imaster40.yaml` (40 µA) | another design (4 master units, longer Rset), its own ±8 % window |

Their schematic short forms (`bias-sizer verify --short --spec tests/cases/<spec>`, run once on this
machine; the CI gate runs the DC bench of the −40..125 °C design). Each table has its own target
column; rows not listed here are as the default's (ripple, the delivered copies and the master
current FAIL for the same reasons):

| row | −40..125 °C | 0.55 V | 40 µA | rhigh (refused; the design left by the sizing) |
|---|---|---|---|---|
| Vref window | 0.5921–0.6086 PASS (0.6 ±5 %) | 0.5433–0.5571 PASS (0.55 ±5 %) | 0.5929–0.6078 PASS | 0.5905–0.6112 PASS |
| box TC | 38.24 PASS (ff/bcs/wcs, 1.08 V) | 37.48 PASS | 37.22 PASS | **50.01 FAIL** (ff/bcs/wcs, as the sizing predicted) |
| Imaster | **43.91–56.10 FAIL** (50 ±8 %) | **44.15–55.93 FAIL** | **35.31–44.76 FAIL** (40 ±8 %) | **43.96–56.15 FAIL** |
| 3σ Vref mismatch, 40 runs / budget | 1.437 PASS / 1.66 (0.86, inside) | 1.237 PASS / 1.65 (**0.75, OUTSIDE** the 40-run range: a lucky draw) | **1.807 FAIL** / 1.62 (1.11) | **1.925 FAIL** / 2.15 (0.89) |
| Iq | 91.3 PASS | 91.2 PASS | 86.4 PASS | 96.7 PASS (hand, worst corner: 97.0) |
| PSRR 10 kHz | **49.90 FAIL** (ss/wcs/wcs, 125 °C, 1.08 V) | 53.0 PASS | 53.0 PASS | 51.6 PASS |
| phase margin, bandgap loop | 54.2 PASS (−40 °C) | 56.3 PASS | 55.9 PASS | **48.2 FAIL** (ss/wcs/wcs, −10 °C) |
| Rout | 1.46 MΩ PASS (125 °C) | 1.76 PASS | 1.83 PASS | 1.72 PASS |
| start-up | 11.5 µs PASS (125 °C) | 11.1 PASS | 9.3 PASS | 11.8 PASS |

The −40..125 °C design meets every row the default meets but one: the 10 kHz PSRR reads 49.90 dB at
ss/wcs/wcs, 125 °C, 1.08 V (limit 50). It is a spec of its own, not the brief's, so it is not in the
unmet list; it is recorded here.

### Gates and their edge cases

Every gate has tests at its edges, marked `@pytest.mark.edge("<gate>")`; the unit run (and so CI)
ends with a table of edge cases per gate and how many failed (`tests/conftest.py`).
- **Spec rows** (`tests/test_specs_edges.py`): for every row of `specs/bias_top.yaml` and every side
  of its limit, read from the file, a figure one part in a thousand past the limit (one unit for a
  limit of 0, 0 for a bool) FAILs, one just inside PASSes, a figure at the limit PASSes unless the
  row is strict, and an absent entry or failed runs are never a PASS. One item just past the limit
  among four inside, first, in the middle or last, FAILs and the verdict names it.
- **Limits held:** every limited row is held either by the requirements comparison or by a table of
  the limits the requirements do not give (`lvs`, `guard_rings`, `ripple_vref`, `pd_current`,
  `trim_monotonic`, `trim_range`). A mutation test loosens and tightens each limit of each row (and
  flips its strictness) in a copy of the spec, and the same holders must report each copy.
- **Both orders** (`tests/test_worst_orders.py`): every worst, least or greatest figure (the row
  reduction, the Iq point, the master-current drift, the npn junction maximum, the worst output of
  ripple, Rout and delivered current, the latest start-up, the supply range, the sizing's worst box-TC
  corner) is tested on unequal inputs in both orders.
- **One item alone** (`tests/test_one_item_alone.py`): through the benches' own reduction, one supply
  end out of regulation, one ramp settling 20.02 µs (and 19.98 µs) after its ramp, one ramp or one
  operating point in the zero state, one Monte Carlo supply just past 1.5 %, one run out of
  regulation, one trim corner not monotonic, and one trim corner short of the target at either end.
- **Missing or garbled input fails:** `bias-sizer check` and `bias-sizer unmet` on a build without
  results exit 2 with one line naming the missing file; a garbled results file is one line and
  exit 2; `check` exits 1 while a row it judges is not measured, naming it. A twin fails on a corner
  the bench did not measure. A corner whose trim bench gave no codes makes the trimmed rows
  `runs failed`. A Monte Carlo run or a DC point whose table lacks either OTA's loop-error nodes is
  not regulating.
- **Planted checker bugs** (`tests/patches/`, `tests/test_planted_checker_bugs.py`): five patches,
  each applied to a copy of the source tree, never to the tree: min and max swapped in the row
  reduction, the non-strict limits made strict, the unmet gate letting a worse listed row through,
  `check` counting a row not measured as a pass, and the box-TC twin's tolerance ten times looser.
  The named tests must pass on the unpatched copy and fail on the patched one; the list is fixed and
  runs on every CI run.

### The one unmet list (`specs/unmet.yaml`)

Everything not met is in one list, and CI prints it whole on every run (`bias-sizer unmet`, and at
the end of `bias-sizer check`):
- every row that does not PASS in a view the CI runs, with its figure, where it occurs and the
  run-to-run spread of that figure;
- every item of the brief that is not built yet. `specs/unmet.py` looks for each one: the trim
  DACs' layout (built), the PTAT-current topology, the symbol, LEF and Verilog-A views, the
  datasheet, each planted fault the brief names, start-up at every corner, the extracted view where
  the rows are set, and every device drawn with the schematic's finger count (28 of the 64 devices
  outside the DACs are not: the row chooser folds them, and the kit's LVS compares total W only).

A view that cannot measure a row lists it as `not measured` with the reason; the gate fails once
that view measures it.

Each entry is `open` or `out-of-reach`. An out-of-reach entry must name its analysis (a document
section) and three recorded attempts, each with what was tried, the commit and the figure it gave.

The CI gate fails when:
- a row does not PASS and the list lacks it;
- a listed row PASSes (the entry is stale);
- a listed row is worse than its recorded figure by more than its spread. A listed row is a bound,
  not an exemption: Imaster at 25 µA or a 9 % mismatch fails the gate;
- a listed item exists, or a missing item is not listed.

A failed or non-converged run is never a figure. Its rows print `runs failed`, which fails the gate
like a FAIL. It never counts as a caught fault. A Monte Carlo with runs that do not regulate is
`runs failed`, not a 3σ. A loop gain that never crosses unity FAILs as "no crossover".

No release or tag is cut while the list holds an `open` entry: `make release VERSION=x` runs
`bias-sizer unmet --release` first, and it refuses.

### How the transient figures are measured

- **Ripple:** a 100 mV square wave with 1 ns edges on VDD, at 50 MHz and at 1 MHz.
  - The maximum time step is a fifth of the edge (200 ps) at both frequencies. Steps of 100 ps and
    50 ps gave the same peaks within 0.05 % of the current.
  - The row `ripple_iout` is what the brief writes: the instantaneous peak deviation of each output
    current from its settled value (the mean of the last two periods), worst over outputs and
    frequencies. It FAILs: 9.4 % on the schematic and 15 % extracted. The 1 ns edge pushes a
    displacement current through each output's drain-to-well capacitance, a spike of about 1 ns.
  - The 20 ns average is printed beside it as `ripple_iout_avg` (information only): 0.92 %.
  - Vref is taken as it is (`ripple_vref`).
- **Delivered currents** (`iout_min`, `iout_max`): each of the four sinks and two sources, at every
  DC point of every corner. The output is held at VDD/2, and again at its compliance limit (a sink at
  0.35 V, a source at VDD − 0.35 V). The window is the master's, 10 µA ±8 %.
- **Start-up:** VDD ramps in 1 µs, 10 µs, 100 µs and 1 ms, with every port at 0 V at t = 0 (UIC).
  The time counted is from the end of the ramp until Vref and Imaster stay within 1 % of their final
  value. A state that has not settled, or is stuck at zero current, counts as infinite.

## Results of the default design

The 8-core CI gate runs the schematic short form:
- typ, ss/wcs/wcs and ff/bcs/bcs, at −10/27/100 °C and 1.08/1.32 V;
- the DC temperature bench also at the HBT/RES anti-correlated corners ss/wcs/bcs and ff/bcs/wcs,
  which set the box TC and the Imaster window;
- the row's own 40-run Monte Carlo.

It then runs the extracted short form. The column "schematic, full" is `bias-sizer verify` (the
`make`/`make signoff` form): all 45 MOS×HBT×RES corners × 3 supplies, with the 40-run MC at each
supply; its transients run at typ and the two short-form extremes. The extracted column covers the
five DC corners at 1.08 V only, and typ at 27 °C and 1.2 V for the AC and transient benches, with a
10-run MC (unmet items `extracted_where_rows_are_set` and `supply`). Every limit is the brief's;
FAIL rows are in the unmet list.

| row | limit | brief | paper | schematic, CI short | schematic, full (45 corners, run of 0e53167; same netlist) | extracted, CI short (the block with its trim DACs) |
|---|---|---|---|---|---|---|
| supply | 1.08..1.32 V | 1.08 to 1.32 V | - | all points regulate | all points regulate (45 corners) | **1.08..1.08 FAIL** (DC at 1.08 V only) |
| Vref lowest (untrimmed) | ≥ 0.570 V | 0.60 V ±5 % | 630 mV | 0.5920 (ff/bcs/wcs, 100 °C, 1.08 V) | 0.5920 (ff/bcs/wcs, 100 °C, 1.08 V) | 0.5937 (ff/bcs/wcs, 100 °C) |
| Vref highest (untrimmed) | ≤ 0.630 V | 0.60 V ±5 % | 630 mV | 0.6071 (ss/wcs/bcs, 100 °C, 1.32 V) | 0.6072 (fs/wcs/bcs, 100 °C, 1.32 V) | 0.6092 (ss/wcs/bcs, 100 °C) |
| box TC, −10..100 °C | ≤ 40 ppm/°C | ≤ 40 ppm/°C | 29 ppm/°C | 38.1 (ss/wcs/bcs, 1.32 V) | 39.5 (fs/wcs/bcs, 1.32 V) | **40.6 FAIL** (ff/bcs/wcs; the schematic there 35.7) |
| Imaster lowest, after one trim | ≥ 46 µA | 50 µA ±8 % | 50.2 µA | 48.76 (ff/bcs/bcs, 100 °C, 1.08 V) | 48.73 (sf/bcs/bcs, 100 °C, 1.08 V) | 48.43 (ff/bcs/wcs, 100 °C) |
| Imaster highest, after one trim | ≤ 54 µA | 50 µA ±8 % | 50.2 µA | 51.01 (ss/wcs/wcs, −10 °C, 1.32 V) | 51.02 (fs/wcs/wcs, −10 °C, 1.32 V) | 51.59 (ff/bcs/bcs, −10 °C) |
| Imaster untrimmed (information) | - | - | - | 44.52..56.38 | 44.52..56.39 | 43.75..55.22 |
| Imaster over T at typ | ≤ 2 % | ±2 % | - | 1.25 % | 1.25 % | 1.27 % |
| **3σ Vref mismatch** | ≤ 1.5 % | ≤ 1.5 % (40-run MC) | - | **1.504 % FAIL** (40 runs at 1.32 V; 1.497 % at 1.08 V) | **1.504 % FAIL** (40 runs at each supply; budget 1.66 %) | 1.391 % (10 runs, not the row's 40: listed as the item `extracted_where_rows_are_set`) |
| Vref after one trim (information) | - | - | - | 0.5981..0.6034 | 0.5958..0.6034 | 0.5977..0.6028 |
| 3σ Vref, each MC run trimmed (information) | - | - | - | 1.04 % | 1.06 % | 0.74 % (10 runs) |
| Iq excl. copies | ≤ 100 µA | ≤ 100 µA | - | 91.7 (ss/wcs/bcs, 70 °C, 1.32 V) | 92.3 (ff/wcs/bcs, 95 °C, 1.32 V) | 90.0 |
| area | ≤ 0.04 mm² | ≤ 0.04 mm² | 0.038 mm² | 0.03943: the drawn bounding box, 224.1 × 176.0 µm, DACs included | same | same |
| npn junction max | ≤ 1.5 V | ≤ 1.5 V | - | 0.66 | 0.66 | 0.66 |
| trim DACs monotonic: smallest step | > 0 LSB | (issue 15) | - | 0.997 LSB | 0.995 LSB | 0.996 LSB (TRIMI, ss/wcs/bcs) |
| trim range beyond the target, nearer end | > 0 % | (issue 15) | - | 2.05 % (TRIMV, ff/bcs/wcs) | 2.05 % | 2.37 % (TRIMV, ff/bcs/wcs) |
| trim DNL / INL (information) | - | - | - | 0.004 / 0.008 LSB | 0.005 / 0.008 LSB | 0.006 / 0.007 LSB |
| PSRR 10 kHz | ≥ 50 dB | ≥ 50 dB | - | 50.7 (ss/wcs/wcs, 100 °C, 1.08 V) | 50.6 (fs/wcs/wcs, 100 °C, 1.08 V) | **48.2 FAIL** (typ; the schematic there 54.0) |
| PSRR 10 MHz | ≥ 25 dB | ≥ 25 dB | - | 41.1 | 41.0 (ff/wcs/bcs, 100 °C) | 34.2 |
| phase margin, bandgap loop | ≥ 50° | ≥ 50° | - | 56.8 (ss/wcs/wcs, −10 °C, 1.32 V) | 54.2 (ff/wcs/wcs, −10 °C, 1.32 V) | 60.2 |
| phase margin, current generator | ≥ 50° | ≥ 50° | - | 72.3 | 72.3 | 83.9 |
| **ripple: outputs, instantaneous** | < 1 % | < 1 % | - | **8.69 FAIL** (isrc1, ss/wcs/wcs, −10 °C, 1.08 V, 50 MHz) | **8.70 FAIL** (isrc1, ss/wcs/wcs, 100 °C, 1.08 V, 50 MHz) | **15.4 FAIL** (isrc1, typ, 50 MHz) |
| ripple: outputs, 20 ns average (information) | - | - | - | 0.88 | 0.88 | 0.26 |
| ripple: Vref | ≤ 1 % | (issue 4) | - | 0.22 | 0.35 | 0.86 |
| Rout to 0.35 V compliance | ≥ 1 MΩ | ≥ 1 MΩ | - | 1.97 (isnk1, ff/bcs/bcs, 100 °C) | 1.95 (isnk1, ff/bcs/bcs, 100 °C, 1.08 V) | 4.0 |
| delivered 10 µA, lowest (after the trim) | ≥ 9.2 µA | 10 µA, master's ±8 % | - | 9.73 (isrc1 at 0.97 V, ff/bcs/bcs, 100 °C, 1.32 V) | 9.73 (isrc1 at 0.97 V, sf/bcs/bcs, 100 °C, 1.32 V) | 9.67 (isrc1 at 0.73 V, ff/bcs/wcs, 100 °C) |
| delivered 10 µA, highest (after the trim) | ≤ 10.8 µA | 10 µA, master's ±8 % | - | 10.26 (isnk1 at 0.66 V, ss/wcs/wcs, −10 °C, 1.32 V) | 10.30 (isnk1 at 0.66 V, ff/wcs/wcs, −10 °C, 1.32 V) | 10.38 (isnk4 at 0.54 V, ff/bcs/bcs, −10 °C) |
| start-up to 1 % | ≤ 20 µs | ≤ 20 µs | - | 10.6 (ss/wcs/wcs, 100 °C, PD release) | 11.8 (ss/wcs/wcs, 100 °C, PD release) | 9.8 |
| no zero-current state | yes | yes | - | yes | yes | yes |
| PD supply current | ≤ 1 µA (stated) | (issue 4) | - | 0.37 µA | 0.37 µA | 0.014 µA |
| DRC / LVS / rings | 0 / match / pass | clean | - | 0 / match (195 devices) / 4 checks pass |  | same layout |

What the FAIL rows are, in short (each entry of `specs/unmet.yaml` gives the reason in full):
- **Box TC and 10 kHz PSRR, extracted view:** two rows the drawn block with its DACs misses where
  its schematic meets them. Diagnosed on copies of the extraction with the port pins still inside
  the block (41.3 ppm/°C and 48.5 dB then; design notes, section 7):
  - box TC 40.6 against the schematic's 35.7 ppm/°C at ff/bcs/wcs: the wiring of the net vq (R3's
    end into the QN array) acts as ~0.2 kΩ in series with R3, the PTAT weight falls by ~0.7 %; with
    that wiring's resistance removed the corner reads 36.5;
  - PSRR 48.2 against 54.0 dB at typ: the parasitic capacitance from nets that follow VDD onto the
    VREF pin (now a mux output over the R4 ladder, 272 kΩ at 10 kHz), the ladder taps and va; with
    the parasitic C removed 54.2 dB, with grounded shields on VREF, the taps, vtop and the TRIMV tree
    50.7 dB (simulated on netlist copies, not drawn).
- **Output ripple:** measured as the brief writes it, the instantaneous peak. Each 1 ns, 100 mV edge
  drives a displacement current through the outputs' drain-to-well capacitance, a spike of
  8.7–15.4 % of 10 µA for about 1 ns. Averaged over 20 ns the change is under 1 % (printed beside it).
- **Vref mismatch:** see below.
- **Extracted supply row:** the extracted CI form runs DC at 1.08 V only, and the row says so.

### Where the area went

The area row is the drawn bounding box: 224.1 × 176.0 µm = **0.03943 mm²** (limit 0.04). Each
cell group's outline (its devices and rings, from `bias_top.layout.json`) against the block before
the DACs were drawn. `bias-sizer layout` writes the right-hand column to `build/reports/area.md`
(`layout/area.py`); the left-hand one is the same table of the layout that commit 5214230 generated
from its DAC-less netlist. Run: `bias-sizer layout` at commit 620d2b0 (the layout code is unchanged
since).

| cell group | 5214230: no DACs drawn, um^2 | with the DACs, um^2 | change, um^2 |
|---|---|---|---|
| npn array | 15034 | 15639 | +605 |
| resistor arrays | 4967 | 4620 | -347 |
| R4 array (the trim ladder) | 995 | 1804 | +808 |
| MOS rows | 13490 | 13240 | -249 |
| trim DAC switch cells | 0 | 696 | +696 |
| capacitors (over other cells) | 7008 | 7008 | +0 |
| logic-side ring | 190 | 187 | -4 |
| routing and gaps | 4136 | 3247 | -889 |
| **bounding box** | **38813** (0.03881 mm^2) | **39432** (0.03943 mm^2) | +620 |

- The ladder array grew by its 11 extra segments (28 against 17) and the wider TRIMI step segments
  (0.92 µm against 0.69 µm); the two switch cells take 348 µm² each.
- The packer found a smaller arrangement of the rest: 48 annealing runs instead of 16, shared
  channel tracks in the MOS rows (−81 µm² over the cells), a 0.3 µm column gap in the switch cells
  (0.04002 → 0.03988 mm² with 48 runs). The npn array took another of its shapes (+605 µm²).
- The logic-side bar no longer runs 1 µm past the block at both ends: −448 µm² of "routing and
  gaps" (0.03988 → 0.03943 mm²). The port pins on the edges changed nothing else.
- The margin to the limit is 568 µm² (1.4 %).

Plots of the full form are in `docs/plots/` (Vref and Imaster over temperature at all corners, MC
histogram, PSRR, loop gain, ripple, Rout, start-up), and the layout is in `docs/bias_top_layout.png`.
The 45-corner run takes 1344 ngspice runs, 1154 s on 6 cores (45 trim benches first, then the DC
bench twice per corner and supply: at the default codes and at the trimmed ones). Its transients run
at typ and the two short-form extremes. The trim of every corner, with DNL and INL, is in
`docs/trim-report.md`. A separate transient run covered the eight corners {ss, ff, sf, fs} ×
{wcs/wcs, bcs/bcs} at −10 and 100 °C, 1.08 and 1.32 V (338 runs, 102 s) and found:
- ripple on the outputs, 20 ns average: 0.92 % (isrc1, ss/wcs/wcs, −10 °C, 1.08 V, 1 MHz; the
  instantaneous peak was not recorded then);
- ripple on Vref: 0.27 %;
- Rout: 1.75 MΩ;
- start-up: 11.5 µs at most (ss/wcs/wcs, 100 °C, PD release);
- the zero state is always left.

This run (of an earlier commit, before the ripple row was the instantaneous peak) was done with
`benches.measure.run_suite(..., full_transients=True)`.

On the extracted netlist of the block with its DACs, a 40-run Monte Carlo (seed 1, typ, 27 °C,
1.2 V) gives a 3σ Vref mismatch of 1.223 % (trimmed per run: 0.906 %) in 182 s on 4 cores (run:
`benches.measure.run_suite(build/pex/bias_top_pex.spice, view='extracted', kinds=('mc',),
mc_runs=40)` at commit 6150bbc). Its draws differ from the schematic's, so it does not contradict
the budget's 1.66 %. The extracted drop-in lists its elements in a canonical order (by model, values
and nets): kpex lists them in another order from run to run, and the kit draws mismatch per instance
in netlist order, so two extractions of one GDS gave 1.499 % and 1.485 % in 10 runs before; two
extractions now give the same figure.

**Vref mismatch (unmet).** The brief asks for 3σ ≤ 1.5 % in a 40-run fixed-seed Monte Carlo.
The block with the trim DACs reads **1.497 % at 1.08 V, 1.501 % at 1.2 V and 1.504 % at 1.32 V**
(40 runs, seed 1; the ladder's segments and the switches are new instances, so every draw changed:
the block without them read 1.76 %), and the device budget predicts **1.66 %** (σ 3.33 mV). So the
row is not met at every supply; the CI's short form runs the Monte Carlo at both supply ends for
this reason. The Vref rows are untrimmed in the brief; trimmed per run, the 3σ is 1.04–1.06 %
(information). The old design measured 2.59 %.

Three changes got it here (`docs/design-notes.md` §4):
- Qn is built from a few wide npn units, because the kit draws one mismatch factor per instance.
  This gives n = 25, and R4/R3, the gain of every offset, falls from 5.04 to 3.2.
- The OTA taps moved to 7/8.
- The sizing now splits the mismatch budget over the devices for the least block area
  (`sizing/allocation.py`).

For this spec that split is **limited by the area row**. It gets 26,400 µm² of block for the
mismatch-carrying cells; the block was then 0.0388 mm² without the DACs drawn, and is 0.03943 mm²
with them (limit 0.04).
- More area buys little: 1,000 µm² more gave 0.02 mV less σ.
- The npn pair (24 × Nx=1 against 60 × Nx=10) is half the variance, and only more instances would
  cut it.
- The OTA input pair is held by the phase margin: its gate capacitance sits on the tap nodes.
- The 7/8 taps cost TC at the slow MOS corner. Fixing that (OTA input gm/ID 12) took the budget from
  3.17 to 3.33 mV.

`bias-sizer mismatch` (report: `docs/mismatch-report.md`) shows the split. A Monte Carlo with one
device class at a time gives MOS alone 1.11 %, HBT alone 1.11 % and resistors alone 0.78 %.

The mismatch and area rows meet at this topology and the kit's statistics. The design keeps the
area row, and the table prints the mismatch row as FAIL in both views.

What would close the gap is about 0.046 mm² of area (the trim of R4 now exists, but the brief's row
is untrimmed).

## Targets

- `make test` / `.ci/run`:
  1. Unit tests (`pytest -m "not slow"`).
  2. `reports/ci.py`: the spec against the brief's text, size, the committed copy of the sized
     netlist (`tests/cases/bias_top_sized.sp`, the unit tests' input) against this sizing, short
     benches on the schematic, the sizing's predictions against the benches (corner box TC,
     worst-corner Iq, the trim), layout (trim DACs included), DRC, LVS, ring checker, extraction,
     short benches on the extracted netlist (the trim procedure first, then every bench at each
     corner's extracted codes), the extracted DACs' LSB at typ against the sizing's ladder (within
     5 %), extraction not vacuous.
  3. The spec table with the unmet list: every row PASSes in both views, or is held by
     `specs/unmet.yaml` at no worse than its recorded figure; no entry is stale; every missing item
     of the brief is listed.
  4. The twelve planted faults, each of which must be caught by a measured figure past its limit or
     a DRC/LVS/ring failure (a netlist fault runs the benches that measure the rows it names).
  5. The re-targeted specs of `tests/cases/` sized in full (−40..125 °C, rhigh, 0.55 V, 40 µA): each
     gives a design of its own or is refused naming the row its case expects; the −40..125 °C design
     is measured by the DC bench over −40..125 °C and its table printed with its own targets.
  6. The whole unmet list, printed on every run.

  It ends with `N passed, M failed` and the wall time.
- `make signoff`: the schematic at all 45 corners × 3 supplies with the 40-run Monte Carlo (it
  writes the plots to `docs/plots/`), the slow tests (second spec's layout DRC/LVS, extraction), the
  mismatch report (copied to `docs/mismatch-report.md`), then the extracted short form. A
  full-corner extracted run would take hours (each extracted job costs 10–30× a schematic one) and
  is not made.
- `make bench`: wall times, with 1 worker versus all.

### Wall time of `bash .ci/run` from a fresh clone

Measured on this machine from a fresh clone with an empty HOME (`d=$(mktemp -d) && git clone -q .
$d/p && cd $d/p && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`), the other six cores idle:
- commit `6a4f5c6` (the gates' edge cases): **16 passed, 0 failed, 5089 s (85 min): over the
  60-minute limit.** The code added 67 s of unit tests (960 instead of 355). The rest points to this host
  being slower today: every parallel step took 1.6-2× its time of the `c9baf51` run, and the DRC of the same GDS, run
  again alone on the idle machine after the CI, took 144 s on cores 0,1 and 116 s on cores 4,5
  against 104 s inside this run and 68 s in the `c9baf51` run. An earlier commit of the same work (`68474de`:
  the source changes without the helpers' tests and the later checker fixes) passed on 6 cores
  (`taskset -c 2-7`) in 2211 s. Cutting the gate's cost without cutting its coverage is the next
  work item; until then the 60-minute limit on 2 cores is not met on this host.
- commit `c9baf51` (the DACs drawn): 15 passed, 0 failed, 3011 s (50 min).

| step | 2 cores, `6a4f5c6` | 2 cores, `c9baf51` | 6 cores, `68474de` |
|---|---|---|---|
| install (.venv, .venv-pex) + unit tests (`-m "not slow"`) | 405 s (960 tests: 372 s) | 349 s (355 tests: 305 s) | 280 s |
| spec against the requirements (and the copy's SHA-256) | 0 s | 0 s | 0 s |
| size (default spec) | 88 s | 99 s | 71 s |
| short benches, schematic | 867 s | 519 s | 285 s |
| layout / DRC / LVS / rings | 163 / 104 / 12 / 1 s | 87 / 68 / 7 / 0 s | 63 / 70 / 7 / 0 s |
| RC extraction (kpex R with TICER + CC; 3623 R, 3470 C) | 643 s | 327 s | 417 s |
| short benches, extracted | 437 s | 276 s | 184 s |
| extraction not vacuous | 41 s | 26 s | 14 s |
| spec table and unmet list | 5 s | 2 s | 2 s |
| planted faults (12, all caught) | 417 s | 203 s | 208 s |
| re-targeted specs (5 sizings, the −40..125 °C design's trim and DC benches) | 1905 s | 1048 s | 609 s |
| **total** | **5089 s** | **3011 s** | **2211 s** |

The drawn DACs cost: the extracted view now runs the trim procedure and every bench at each corner's
extracted codes (+218 s), the extraction holds twice the coupling capacitors (+139 s), and the
packing search makes 48 runs (+65 s). The planted netlist faults now run only the benches that
measure the rows they name (−228 s, and the two new layout faults are two LVS runs). An earlier
2-core run of `9669648` with other jobs on the other cores took 4362 s: the step times above are
of an otherwise idle machine.

The trim doubled the DC bench (it runs at the default codes for the Vref rows and at each corner's
trimmed codes for the master-current rows), added a trim bench per corner and a second 40-run Monte
Carlo (at 1.32 V: the row fails there and passes at 1.08 V), and every sizing now also sizes the
DACs, sweeps the block with them at the corners and runs the mismatch budget over their devices.

The schematic benches cost three times what they did at `f806d59` (93 s): the ripple transients now
step at 200 ps to resolve the 1 ns edge (a 1 MHz run takes 14 s instead of 0.5 s), and every DC
point is solved again with the outputs at their compliance limit.

The earlier design took 2107 s on 2 cores. It had 288 separate npn units, which this design replaces
with 84, so extraction and the extracted benches are much lighter; the extracted benches also use KLU.

`make signoff` is not part of CI: the 45-corner schematic form takes 1154 s on 6 cores (1344 runs),
its slow tests 293 s (40 passed, 5 skipped: the extraction test needs `build/sizing`), and a 40-run
extracted MC takes 170 s.

## Planted faults

`faults/faults.yaml` lists every fault as data: a small edit of a copy of the generated netlist or
GDS, and the check that must catch it (a spec row, LVS, DRC or the ring checker).

| fault | caught by |
|---|---|
| n set to 1 (the n-device rebuilt as a copy of Q1) | spec: Vref, box TC |
| R4 halved | spec: Vref |
| a distribution cascode shorted | spec: Rout |
| a trim switch stuck on (the TRIMI tree's top gate of the lower half, drain shorted to source) | spec: trim DAC monotonic (−3.77 LSB) |
| start-up branch opened in the layout | LVS |
| a net shorted in the layout | LVS |
| a net opened in the layout | LVS |
| a key device mis-sized in the layout | LVS |
| logic-side guard ring deleted | ring checker |
| a resistor spacing cut | DRC |
| a trim switch's gate net opened (TRIMV tree level 1, `XTV1_0aN`: its gate-bar contacts deleted) | LVS |
| one ladder segment shorted (R4 ladder, TRIMI step `XR4_14`: a Metal1 strap head to head) | LVS |

A fault counts as caught only when its check fails on the faulted copy and passes on the clean
design. For a spec row, "fails" means a measured figure past its limit. A run that failed or did not
converge (`runs failed`), or a row that was not measured, never counts. Nothing excuses an uncaught
fault.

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
