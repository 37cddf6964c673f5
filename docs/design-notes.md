# Design notes: the bias_top circuit and why it is drawn this way

The circuit is the template `src/bias_sizer/circuits/bias_top.sp.j2`; every number in it comes from
`src/bias_sizer/sizing/design.py` (hand equations on the characterisation data) and the ngspice trim
in `sizing/refine.py`. This page records the measured reasons behind the topology, in the order the
second design pass found them. Figures are from the project's own benches unless stated.

## 1. Blocks

| block | devices | what sets it |
|---|---|---|
| Banba core | P2..P4 (`pc`, gm/ID 10, L from the mismatch allocation, ~15 um) with cascodes P2C..P4C (`pcc`, gm/ID 18, L 1 um); Q1 = m separate npn13G2 Nx=1, Qn = u separate units of Nx = k (default 24 vs 60 x Nx=10, n = 25); R1 = R2 (32 rppd segments each, split into two chains at the OTA tap), R3, R4 | brief's equation Vref = R4/R2 (VBE1 + R2/R3 dVBE); n, m, k from `npn_split`, areas from the mismatch allocation (section 4) |
| core cascode bias | P5 (a quarter of P2) -> NMOS diode `vbc` -> sink of the PMOS diode `PCCB` (`vcpc`) | VSD(P2) = VSG(PCCB) - VSG(P2C) = 0.25 V |
| bias cell | weak-inversion beta multiplier (K = 8, Rb rppd), unit I_u = I_branch / 4 | I = n VT ln K / Rb |
| bandgap OTA | telescopic: NMOS pair at the taps x*Va, x*Vb (x = 0.875), NMOS cascodes (4x the weak-inversion width) gated by Vb (over the Vb-tap device) and Va (over the Va-tap device), PMOS mirror load at the P2 density | input area from the mismatch allocation (capped by the phase margin); tail 2 I_u |
| current generator | 5T OTA (NMOS pair, PMOS load at the master's density) forcing Vref on `vset`; master PMOS (5 units) + cascode on `vcpc`; Rset = 4 rppd segments to VSSM | Imaster = Vref / Rset |
| distribution | 2 PMOS cascode sources (vg2 / vcpc), NMOS reference (PMOS copy into a wide-swing cascode diode), 4 NMOS cascode sinks | 10 uA units; `vcn` from a master copy |
| start-up / PD | VREF sense MS1 vs weak load MS2 -> `sux`; inverter MS3/MS5 -> `suxb`; PMOS injector MS6 into Va; MS4 kicks the bias cell; PD switches on every gate | no zero-current state, < 1 uA off |
| caps (cmim) | C1 Vref to VSS (R4 C1 pole 0.5 MHz), CG vg to VDD (2.4 pF), C2 vg2 to VDD (2.6 pF), CCP vcpc to VDD (3 pF); in the layout each supply-side plate shields its gate-side plate (Metal4 under it) | PSRR at 10 MHz, loop phase margins, VDD ripple |

## 2. Why each piece (measured)

- **Cascoded P2..P4.** Without cascodes P4's drain sits at Vref while P2/P3 sit at VBE(T): their VDS
  difference moves 0.2 V over temperature and tilted Vref by tens of uV/K at the MOS corners, and P4's
  output conductance alone limited the 10 kHz PSRR to ~30 dB (Vref/VDD = R4 gds).
- **No 5-transistor or two-stage OTA for the bandgap.** The sg13_lv_nmos output conductance is poor
  even at long L (gds/ID ~0.27 /V at L = 10 um, gm/ID 18, from `data/characterisation`), so an
  NMOS-input 5T OTA has ~35 dB of gain: the OTA offset then moved with temperature and corner
  (MOS-corner slope spread 35 uV/K, > 40 ppm/C), and PSRR stayed near 30 dB. A two-stage Miller OTA
  reached 75 dB, but (a) a second stage whose sink is biased from the core current is a
  positive-feedback path (vg -> core -> bias -> sink -> vg; phase margin -40 deg), and (b) even with an
  independent bias it slew-locked into a large-signal limit cycle after a 1 us VDD ramp or a PD
  release (Vref swinging 0.15..1.2 V). The telescopic single stage keeps the dominant pole on the P2..P4
  gate node (phase margin 55..60 deg), has ~50 dB of gain, and starts cleanly at every corner.
- **Taps (x = 0.875 now, 0.75 before; section 4.2) and cascode gates on the untapped nodes.** The pair's
  common mode x*VBE leaves its tail in saturation at 100 C; each input keeps VDS ~ (1-x) V + VGS(in) -
  VGS(casc) over temperature because its cascode gate is the node above its own tap. With both cascodes on Va the OTA locked up when Vb >>
  Va (the Vb-side input lost its VDS): Vref stuck at 1.2 V after a fast ramp.
- **Beta-multiplier bias, not cascoded.** The OTAs are biased independently of the loop they close.
  A K-side cascode with its gate on Va made the whole core bistable: a temperature sweep reached a
  second regulated state 16 mV (2.7 %) below the one every operating point and transient reaches.
- **Injector start-up.** Pulling the core gate vg to VSS overshot Vref to 1.2 V and, with the OTA
  slewing, could oscillate; a few uA injected into Va turns the OTA towards 'more current' and lets the
  loop itself bring the core up (start-up <= 12 us at every short-form condition, PD release included).
- **One PMOS cascode bias for core, master and copies (`vcpc`).** A separate wide-swing diode for the
  master, fed from the PTAT bias, did not track the master's cascode over corners: at ss/wcs, -10 C,
  1.08 V the master sat in triode and the current generator lost regulation (Imaster 40 uA).
- **`vcn` from a master copy.** The sinks' wide-swing bias must follow their own 10 uA unit, not the
  PTAT bias current (Rout fell to 0.57 MOhm at ff/100 C when it did).
- **MOS fingers <= 5 um in the netlist.** The kit's PSP model gives a wide single finger far too little
  current (w = 40 um ng = 1 conducts less than w = 10 um ng = 1 at the same bias); the characterisation
  was done at w = 5 um. The layout folds fingers anyway and the kit LVS does not compare ng.
- **Short master/copy PMOS cascodes (L = 0.35 um) and gate caps to VDD.** A 1 ns, 100 mV VDD edge
  pushes C dV through the drain-to-well capacitance of each source's PMOS cascode (its well is at VDD)
  into the output, and moves the gates vg2 and vcpc against VDD. With L = 1 um cascodes (36 um wide),
  C2 = 0.6 pF and no cap on vcpc the sources moved 2.1 % (20 ns average, ss/wcs/wcs, -10 C, 1.08 V,
  1 MHz ripple). Cascode L 1 -> 0.35 um (a third of the drain area) with C2 = 2.6 pF and CCP = 3 pF
  brings the worst case over 28 corner/temperature/supply points to 0.96 %; Rout stays >= 3 MOhm on the
  sources, the current-generator loop keeps >= 64 deg. In the layout, the Metal4 shield of each gate
  cap (`layout/bias_top.py: shield_cap`) and the 'quiet' routing of those gate nets raised the extracted 10 kHz
  PSRR from 48.7 to 54.8 dB (their plates had 54 fF to VSS/substrate over the npn array).
- **Rset in rppd only.** rppd has the smallest corner spread of the kit (+-9.9 %); its +155 ppm/C drift
  moves Imaster by only 1.3 % over -10..100 C (row +-2 %), so no rhigh share is needed.

## 3. Simulator facts found on the way (ngspice 45, kit 0.3.0)

- `set num_threads=1` in each run's `.spiceinit`: ngspice's own device threads spin against each other
  when several runs share the cores (8 parallel runs took 80 s each instead of 2.5 s). The runner adds
  it; the short schematic suite went from 393 s to 15 s.
- ngspice DC sweeps (continuation from the previous point) are not trusted on this block. Seen: a
  schematic temperature sweep whose points scatter by 1-2 mV where a fresh op at each temperature
  gives a smooth curve; an extracted sweep stepping up from -10 C that stayed 22 mV low up to 100 C;
  an output sweep started at 0 V after another sweep that read 20 uA on both sources where an op gives
  11 uA. Hence: the schematic DC temperature bench runs a fresh `op` per temperature (23 points,
  ~8 s); the extracted one (a fresh op there takes minutes) sweeps hot to cold and back, and the two
  directions must agree within 1 mV at every point or the point fails `dc_regulation_ok`; every
  output-resistance sweep starts at the held operating point, goes down to the compliance end and back
  up, and the two must agree within 0.1 % of the current or the row reads 0 MOhm.
- Op-point benches (PSRR, loop, ripple, Rout) take the typical operating point as nodesets, with the
  PMOS gate guesses moved by the supply difference. The Monte Carlo takes none: with them one draw of
  40 found no operating point; without, all 40 converge at 1.08, 1.2 and 1.32 V.
- Extracted netlists are solved with KLU (`.options klu`, `benches/measure.py: EXTRACTED_SOLVER`).
  Two extractions of the same layout named two well nets differently (another node order). For one
  of them the default solver's op for the loop bench failed gmin stepping, source stepping and the
  transient op, and ran past 600 s. With KLU the same deck solves in 6 s with identical figures.
  Where the op still fails from the nodeset guesses, the runner retries without them: the
  schematic loop bench at sf/wcs/wcs, 100 °C failed from the 27 °C guesses.
- A run that does not finish (e.g. 'timestep too small') is a failed measurement of its row, never a
  silent pass and never a crash of the whole suite. A transient that stops on 'timestep too small'
  (seen in the npn13G2 VBIC self-heating node, 1 ms ramp on the extracted netlist) is run once more with
  `reltol=1e-4` (`sim/runner.py`, the retry is written to `retry.txt` in the run folder).

## 4. Vref mismatch: from 2.59 % to the area limit

The row asks 3σ(Vref) ≤ 1.5 % (σ ≤ 3.0 mV) in a 40-run fixed-seed Monte Carlo, and the area row asks
≤ 0.04 mm². Until this stop the design read 2.59 % (then 2.31 % with 0.65 µm resistor units). The
budget by device (`benches/mismatch.py`: each device's simulated sensitivity times its
characterised sigma) split it about equally between the npn pair, the MOS (OTA and P2..P4) and the
resistors (mostly the R1/R2 tap ratios, an OTA input offset). Three changes took it to the area limit.

### 4.1 The npn pair from few wide units (n = 24..30 instead of 8)

The kit draws one area factor per npn13G2 instance (`qarea = agauss(1, 0.1, 1)`), whatever its
emitter count. The characterisation now measures it for multi-emitter units: one instance's VBE
sigma is 2.64 / 2.62 / 2.63 mV at Nx = 1 / 4 / 8. The PCell, however, grows by only 1.85 µm of width per
emitter (47.6 µm² at Nx = 1, 139.7 µm² at Nx = 8). So Qn, which only has to carry n times Q1's
emitter area, is built from few wide units, and the footprint saved goes to more Q1 units, whose
sigma dominates (dVref/dVBE1 = R4/R2 + R4/R3). `sizing/design.py: npn_split` searches n, the Q1
count m and the Qn unit width k within a footprint cap.

| pair | PCell footprint | R4/R3 | npn share of σ(Vref) |
|---|---|---|---|
| 32 × Nx=1 vs 256 × Nx=1 (n = 8, before) | 13,720 µm² | 5.04 | 2.67 mV |
| 27 × Nx=1 vs 81 × Nx=9 (n = 27) | 13,670 µm² | 3.15 | 2.09 mV |

The larger n also makes ΔVBE larger (85 vs 55 mV), so R4/R3, the gain from any offset between Va
and Vb to Vref, falls from 5.04 to 3.15. Every OTA, tap and mirror offset is then amplified 37 % less.
On the 0.65 µm design, only this change took the 40-run MC from 2.31 % to 1.54 %. The budget said
1.92 %: that draw was lucky, and the design was not yet taken as meeting the row.

Physically, a larger emitter matches better (Pelgrom), so the kit's per-instance sigma is pessimistic
for the wide units. The design leans on the model's statistics in the safe direction.

### 4.2 Taps at 7/8 (x = 0.875 instead of 0.75)

The tap-ratio offset is ~ Va·sqrt((1−x) + (1−x)²/x)·σ(R). Moving the taps up cuts that term by 57 % in
variance, and the OTA's own terms by (0.75/0.875)². The pair's VDS, (1−x)·Va + VGS(in) − VGS(casc),
shrinks to ~60 mV + ΔVGS at 100 °C. In the short form every row passed (PSRR 10 kHz 58.4 dB, bandgap
phase margin 62°, start-up 4.7 µs) and the budget fell from 3.84 to 3.58 mV.

The full 45-corner form then found box TC 45.3 ppm/°C at ss/wcs/bcs, 1.08 V: a FAIL. The HBT/RES
corner pair tilts every untrimmed bandgap, because a 14 mV VBE shift moves its slope by ΔVBE/T.
That gives 35–38 ppm/°C here and gave 37.8 in the old design. The extra 7 ppm/°C came from MOS ss:
the input pair's offset drifted with temperature at its small VDS (ss/typ/typ: +4.6 µV/K here,
+0.8 µV/K at x = 0.75). Measured ss/wcs/bcs at 1.08 V:

| OTA at x = 0.875 | ss/wcs/bcs box TC | budget σ | PSRR 10 kHz | PM |
|---|---|---|---|---|
| input gm/ID 16, cascodes 4× WI width | 45.3 ppm/°C | 3.17 mV | 55.3 dB | 53.8° |
| gm/ID 16, cascodes 8× | 42.1 | – | – | – |
| gm/ID 12, cascodes 4× | 38.4 | 3.32 | 52.0 | 57.3° |
| **gm/ID 12, cascodes 8× (adopted)** | 36.9–37.7 | 3.33 | 51.7 | 56.8° |
| taps at 26/32, gm/ID 16, cascodes 8× | 36.9–37.9 | 3.29 | 53.6 | 52.2° |

gm/ID 12 gives the input more VGS, so the pair keeps its VDS. It also lowers the OTA's gm: the loop
crosses lower, which buys phase margin and costs 10 kHz PSRR. The 26/32 taps were as good for TC,
but the tap node's 1.5× higher resistance took phase margin down to 52°, and the full form loses
another 2–3° of margin. Taps at 15/16 were also worse (budget 2.88 vs 2.81 mV, PSRR 52.3 dB, TC
33 ppm/°C in the short form).

### 4.3 Device areas from a mismatch allocation (`sizing/allocation.py`)

Each group's variance falls as c_i/A_i: the npn array, the OTA input pair, the OTA loads, P2..P4 and
the core resistors. The c_i are hand sensitivities of the brief's equation, and they agree with the
simulated budget (P2..P4: 1,584 hand vs 1,580 mV²µm² simulated). Placing A_i costs w_i·A_i of block,
with w_i measured on generated layouts: npn array 1.43, resistor arrays 3.25 (per µm² of W·L: the
heads and spacing of narrow segments), MOS cells 1.76. The least block area for a target σ is then
A_i ∝ sqrt(c_i/w_i) (Lagrange, with bounds). When that exceeds the block's allowance, the same split
is scaled to the allowance and the sizing report prints the σ it reaches.

Two bounds come from the loop, not from matching:
- **The OTA input pair is capped at 1,400 µm².** Its gate capacitance on the tap nodes (R_th
  ~33 kΩ) is the bandgap loop's second pole. At 2 × 490 µm² with P2..P4 at L = 10 µm the phase
  margin was 43°.
- **The OTA loads stay at L = 10 µm.** Their gates are the mirror pole. L = 14 µm cost 5° of margin
  and 4 dB of 10 kHz PSRR.

Larger P2..P4 *help* the margin (more dominant-pole capacitance on vg: 62 → 72° at L = 15 µm).

Experiments on the way (short form, typ and the two extremes; budget = simulated device budget):

| variant | budget σ | PSRR 10 kHz | PM bandgap | start-up |
|---|---|---|---|---|
| x = 0.875, old areas | 3.58 mV | 58.4 dB | 62.1° | 4.7 µs |
| OTA inputs × 2.8 area | 3.26 | 57.7 | 43.3° | 12.5 |
| OTA loads L 10 → 14 µm | 3.50 | 54.6 | 56.7° | 5.4 |
| P2..P4 L 10 → 15 µm | 3.43 | 56.6 | 72.4° | 7.4 |
| R units 0.65 → 0.85 µm | 3.46 | 58.4 | 61.8° | 4.7 |
| all four, OTA gm/ID 22 | 2.81 | 55.9 | 52.8° | 8.2 |
| same, loads L 14 µm | 2.76 | 54.3 | 48.8° | 8.8 |
| allocation, area-limited, 64-segment R1/R2 | 3.16 | 55.5 | 53.4° | 9.0 |
| same, 32-segment R1/R2 (adopted) | 3.17 | 55.3 | 53.8° | 9.3 |

The 32-segment R1/R2 (taps at 28/32) is the same resistance in fewer, longer units. The R1..R4
cells fell from 5,508 to 4,655 µm², because they have fewer heads.

### 4.4 Where it ends: the mismatch and area rows meet

With the measured layout weights, the allocation is **area-limited**. At a 26,400 µm² allowance for
these cells (block 0.0380 mm² before, 0.0388 mm² now), with the OTA at gm/ID 16 it reached σ = 3.14 mV
by hand and 3.17 mV by the simulated budget. More allowance buys little: 27,400 µm² gave a 0.0394 mm²
block and 3.15 mV. The TC fix (section 4.2, OTA input gm/ID 12) raised the loads' share. The final
design is at σ = 3.26 mV by hand and 3.33 mV by the budget, a 3σ of 1.66 %. The npn array is then half the variance. It has 24 × Nx=1 and 60 × Nx=10 units, and only more
instances would shrink that share. The OTA loads are the cheapest term left (17 % at 135 µm²), but the
phase margin holds them. The 40-run MC with seed 1 reads 1.76 % at every supply, and 1.51 % on the
extracted netlist (other draws). The row is printed as measured, with the device budget beside it.
The row's entry in the unmet list (`specs/unmet.yaml`) states the measured figure; the device budget
is printed beside it, so that a lucky draw is not taken for margin.

What would close it, none of it tried on the circuit:
- trimming, the brief's next release: a resistor-trim DAC on R4 removes the whole random offset once;
- more area (3σ = 1.4 % needs ~33,000 µm² for these cells, a block of ~0.046 mm²);
- an OTA whose loads can grow without moving the mirror pole (e.g. degenerated loads);
- a lower-impedance tap node, so the input pair can grow without costing phase margin.

## 5. Re-targeting: what each spec field changes in the sizing (issue 14)

- **Temperature range.** R2/R3 cancels VBE's box slope over the spec's own range (VBE at
  `temp_min_c` and `temp_max_c` from the tables, never extrapolated), the trim and corner sweeps run
  over it, and the headroom check takes VBE at `temp_min_c` (wcs). At −40 °C VBE(wcs) is 0.710 V
  against 0.663 V at −10 °C, so VDD_min − VBE leaves 371 mV instead of 418 mV. P2..P4 then get what
  is left after the cascode's VDSsat and the margin (226 mV instead of VSD_CORE_V = 250 mV), down to
  their own VDSsat plus the margin (176 + 30 mV at ss, −40 °C); below that the spec is refused naming
  the supply row. The default spec is untouched by this (250 mV, the same netlist).
- **Core resistor type.** A current set by the core resistors moves with their corner spread and
  TC. The quiescent current at the worst resistor corner and temperature is estimated share by share
  (`design.iq_worst_a`: Imaster, the reference copy and the vcn bias follow Rset; P2..P4, P5 and its
  diode the core resistors; the bias cell and OTA tails Rb, PTAT). For the default design the
  estimate is 91.5 µA against 91.7 µA simulated over the 45 corners. The branch current is held so
  that this stays 3 % under the limit: it binds for rhigh (±25 %, −2300 ppm/°C: 3.61 instead of
  3.67 µA), not for rppd. With the brief's mismatch row, rppd wins `auto`: rhigh's ratio mismatch
  per √area is 2.8× rppd's (7.5 against 2.7 %·µm), so at the same area the predicted σ(Vref) is
  4.22 mV against 3.26 mV.
- **Box TC over the corners.** The typ trim zeroes the slope at typ; an HBT/RES anti-correlated
  corner then tilts Vref (default: 37.7 ppm/°C at ss/wcs/bcs, 1.32 V). Over −40..125 °C the same
  tilt reaches 42.9 ppm/°C. A change dk of R2/R3 adds (R4/R2)·dk·ΔVBE(T) at every corner alike, so
  the sizing balances the opposite tilts: the predicted worst corner is minimised over dk (ternary
  search on the corner sweeps, then realised in 10 nm steps of R3 and simulated). That brings the
  −40..125 °C design to 38.2 ppm/°C (typ 7.8). For rhigh the two tilts are 52.6 and 46.8 ppm/°C and
  the balance ends at 50.0: the diode current follows rhigh's ±25 % and moves VBE's slope by
  (k/q)·ln(I ratio), which no R2/R3 removes; the spec is refused naming `box_tc`.
- **The hand box-TC model** (PTAT diode current, characterised VBE tables) reads 12 ppm/°C at typ
  where the trimmed circuit simulates 5 ppm/°C, but its corner tilts (up to 36 ppm/°C) sit near the
  simulated 37–38 ppm/°C. It is printed for orientation; the spec is judged on the simulated sweeps.

## 6. The trim DACs (issue 15)

The master current cannot hold 50 µA ±8 % untrimmed (every kit resistor moves ±10..25 % at its
RES corners, §3 of the milestone analysis), so the block has two resistor-trim DACs, sized by a
rule from the spec (`sizing/trim.py`, the sizing report's last section) and chosen at 27 °C and the
nominal supply by a bench (`benches/trim.sp.j2`). What was measured while drawing them:

- **Kelvin taps, not switched segments.** Both DACs select a node of one tapped ladder (R4): TRIMV the
  node that drives the VREF pin, TRIMI the node the current generator forces across Rset. No DC
  current flows through a switch, so its on-resistance and its spread are not in the step. A tapped
  Rset with the OTA sensing a tap would do the same on Rset, but the resistance above the tap sits in
  series with the master PMOS: at the +16 % reach that is ~0.1 V of the 0.48 V the 1.08 V supply
  leaves.
- **One segment length.** rppd contact heads drift less than the body: a 0.69 × 5.4 µm segment
  129 ppm/°C against 172 ppm/°C at 27.09 µm (the kit's model, typ). A ladder of short segments would
  tilt Vref by tens of ppm/°C, so every segment keeps R4's length and the ladder sets a segment's
  resistance by its width (0.69 / 0.81 / 0.92 µm: 172.3 / 172.4 / 172.4 ppm/°C at every RES corner).
  The Vref steps (1 %) are finer than a segment (5 %): a string of 8 unit segments across the top two
  coarse ones interpolates them.
- **Narrow switches.** The switches pass no current, but their junctions leak into the ladder, and
  more at the hot end. At ss/wcs/bcs, 1.32 V, transmission gates of W 0.3 / 2.4 / 9.6 µm raised the
  box TC from 37.7 (no DACs) to 38.1 / 41.2 / 51.7 ppm/°C. The rule takes the narrowest gate whose
  worst-corner mux path stays below the tap's own source resistance (W 0.3 µm), and the sizing
  balances R2/R3 again, R4 held, when the leakage leaves a corner above the row (the −40..125 °C
  variant needs it: 40.2 ppm/°C at ss/wcs/bcs before).
- **C1 on the pin.** With C1 on the ladder top the pin is a tap behind ~140 kΩ of switches with the
  switch gates at the code levels (VDD): the supply reached it unfiltered, 22.7 dB PSRR at 10 MHz and
  7.8 % Vref ripple at ss/wcs/wcs, −10 °C. On the pin: 54.4 dB and 0.09 %.
- **The cost at the top of the ladder.** The P4 branch now drives vtop, 3 % above Vref (the TRIMV
  reach above the default code); the P4 cascode's lower VSD costs ~0.8 dB of PSRR at 10 kHz at the
  hot, low-supply corner (51.7 → 50.9 dB).

## 7. The block as drawn with its DACs: what the extraction moved

The layout now draws the trim DACs, so the extracted view is of the block the schematic table
judges. The figures below are of the extraction with the port pins inside the block (before
they moved to its edges: there the extraction reads 40.61 ppm/°C and 48.22 dB, the supplies fed
at their edge pins). Against its own schematic (`build/sizing/bias_top.sp`, same benches, default codes) the
extraction moved two rows past their limits. Measured on copies of the extracted netlist
(`build/pex/bias_top_pex.spice`, KLU, the project's DC and PSRR benches; parasitic R set to 1 mΩ or
parasitic C removed per net):

| experiment | box TC, ff/bcs/wcs, 1.08 V | PSRR 10 kHz, typ, 27 °C, 1.2 V |
|---|---|---|
| schematic | 35.66 ppm/°C | 54.02 dB |
| extracted, as drawn | 41.26 | 48.52 |
| every parasitic R shorted | 37.17 | 48.50 |
| the parasitic R of net vq shorted (poly heads, Metal1..Metal3; none on Metal4/Metal5) | 36.51 | - |
| of those, only the 13 touching Metal2 (R3's end segment: its poly head to its strap) | 36.53 | - |
| every parasitic C removed | - | 54.16 |
| the switches' junction geometry (as, ad, ps, pd of the layout) added to the schematic | 35.66 | - |
| `postsim=1` on every extracted rppd (the kit's post-layout switch of the resistor model) | 41.55 | 48.52 |

- **Box TC.** Not the switches' leakage: the extracted-minus-schematic Vref difference is largest at
  the cold end (+372 µV at −10 °C, +6 µV at 100 °C). The vq wiring acts as ~0.2 kΩ in series with R3
  (62.6 kΩ at wcs): the voltage across R3 is ~0.7 % below dVBE, the PTAT weight falls, the falling
  ff corners tilt further (ff/bcs/bcs 25.6 → 19.8 and ff/bcs/wcs 41.3 → 36.5 with vq shorted), the
  rising ss corners less. Most of it sits between the R3 end segment's poly terminal and its Metal2
  strap (two paths of 375 Ω in the reduced network). Shortening R3 by 0.4 % on the extracted copy
  gave 36.95 / 38.68 ppm/°C at 1.08 / 1.32 V, but would move the schematic the other way; a
  low-resistance vq feed into the QN array is the layout fix (the router draws every net at minimum
  width, one via per landing).
- **PSRR at 10 kHz.** The VREF pin is a mux output over the R4 ladder: 272 kΩ seen from the pin at
  10 kHz (165 kΩ at r4n18), so each fF from a net that follows VDD puts ~17 µV/V on Vref (C1's pole
  with 272 kΩ is near 300 kHz). VREF sees 14.1 fF from VDD and 2.2 fF from TRIMV2 (held at VDD); va
  26.8 fF from VDD. Coupling turned into capacitance to VSS on netlist copies (a grounded shield):
  VREF alone 49.22 dB; VREF, the ladder taps, vtop and the TRIMV tree 50.68 dB; every victim net
  53.50 dB (at ss/wcs/wcs, 100 °C, 1.08 V: 45.42 as drawn, 49.51 with every victim shielded). Wider
  TRIMV switches made it worse (W 1.2 µm: 48.08 dB, more overlap from the VDD-tied bit).
- Both stay in the unmet list with these figures; the shields and a low-resistance vq feed are
  layout work the block router does not do yet.
