# Design notes: the bias_top circuit and why it is drawn this way

The circuit is the template `src/bias_sizer/circuits/bias_top.sp.j2`; every number in it comes from
`src/bias_sizer/sizing/design.py` (hand equations on the characterisation data) and the ngspice trim
in `sizing/refine.py`. This page records the measured reasons behind the topology, in the order the
second design pass found them. Figures are from the project's own benches unless stated.

## 1. Blocks

| block | devices | what sets it |
|---|---|---|
| Banba core | P2..P4 (`pc`, gm/ID 10, L 10 um) with cascodes P2C..P4C (`pcc`, gm/ID 18, L 1 um); Q1 = 32 separate npn13G2, Qn = 256; R1 = R2 (64 rppd segments each, split into two chains at the OTA tap), R3, R4 | brief's equation Vref = R4/R2 (VBE1 + R2/R3 dVBE); m from the mismatch share |
| core cascode bias | P5 (a quarter of P2) -> NMOS diode `vbc` -> sink of the PMOS diode `PCCB` (`vcpc`) | VSD(P2) = VSG(PCCB) - VSG(P2C) = 0.25 V |
| bias cell | weak-inversion beta multiplier (K = 8, Rb rppd), unit I_u = I_branch / 4 | I = n VT ln K / Rb |
| bandgap OTA | telescopic: NMOS pair at the taps x*Va, x*Vb (x = 0.75), NMOS cascodes gated by Vb (over the Vb-tap device) and Va (over the Va-tap device), PMOS mirror load at the P2 density | offset share of the MC budget; tail 2 I_u |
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
- **Taps at x = 0.75 and cascode gates on the untapped nodes.** The pair's common mode x*VBE leaves its
  tail in saturation at 100 C (Va = 0.46 V); each input keeps VDS ~ (1-x) V over temperature because
  its cascode gate is the node above its own tap. With both cascodes on Va the OTA locked up when Vb >>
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
- A run that does not finish (e.g. 'timestep too small') is a failed measurement of its row, never a
  silent pass and never a crash of the whole suite. A transient that stops on 'timestep too small'
  (seen in the npn13G2 VBIC self-heating node, 1 ms ramp on the extracted netlist) is run once more with
  `reltol=1e-4` (`sim/runner.py`, the retry is written to `retry.txt` in the run folder).

## 4. Where the mismatch comes from

`bias-sizer mismatch` writes `build/reports/mismatch.md` (a copy from the last signoff run is
`docs/mismatch-report.md`). It holds three things: a Monte Carlo per device class, the budget per
device, and the area that the row would need.

**Monte Carlo, one class at a time.** The deck loads the `_mismatch` section of one class and the
plain sections of the others (typ, 27 °C, 1.2 V, 40 runs, seed 1). These are the results for the
default design:

| mismatch in | sigma(Vref) | 3-sigma |
|---|---|---|
| all classes (the spec row) | 5.18 mV | 2.59 % |
| MOS only | 3.38 mV | 1.69 % |
| HBT only | 2.45 mV | 1.22 % |
| resistors only | 3.34 mV | 1.67 % |

**Budget per device (`benches/mismatch.py`).** Each device's sensitivity is multiplied by its
characterised sigma. That covers MOS gates, the npn groups and, since this stop, every resistor
chain. The budget predicts 5.28 mV (2.64 %), against 5.18 mV measured. By kind it gives npn
2.72 mV, MOS 2.98 mV and resistors 3.40 mV, which agrees with the class split.

Until this stop the budget had no resistor terms. Its 4.0 mV missed the largest single kind, and
the earlier notes blamed the npn alone.

The resistor term is almost all the **R1/R2 tap ratio**. The OTA's inputs sit at 3/4 taps of R1 and
R2. Any mismatch between the 16 segments above a tap and the 48 below it is therefore an OTA input
offset of Va·(1−x)·(dR_above/R_above − dR_below/R_below).
- At 0.5 µm-wide units that is 3.2 mV of Vref sigma. The four chain halves give 1.3–1.8 mV each.
- The OTA's own devices give less: its inputs 1.22 mV each and its loads 1.30 mV each.

The next largest terms are:
- Q1, the 32-unit npn group: 2.59 mV. The kit draws a fixed 10 % area sigma per npn13G2
  instance, so only the unit count helps.
- P3: 1.25 mV.
- R3 and R4: 0.9 mV each.

The hand sizing now predicts the tap term too (`sizing/design.py: tap_offset_sigma_v`, 2.7 mV).

**Experiments on the netlist (resistor-only MC, 40 runs).**

| change | resistor-only 3σ | whole block |
|---|---|---|
| none | 1.67 % | 2.59 % |
| R1/R2 units at 4× area | 1.03 % | – |
| every core resistor at 4× area (1 µm units) | 0.78 % | 2.07 % |

Even the last of these fails the row. The 1 µm arrays also did not pack: the layout generator
found no routable packing. They are not adopted.

**Against the area row.** The report takes each term's layout footprint from the layout info (npn
units × cell, resistor segments, MOS fingers). Each term's variance scales as 1/area. The npn
groups are held together, because n fixes ΔVBE and every sensitivity. The report then computes the
least total footprint that brings sigma(Vref) to 3.0 mV (Lagrange optimum: a_i ∝ sqrt(v_i a_i)):

| kind | footprint now | footprint needed |
|---|---|---|
| npn units | 13,700 µm² | 20,500 µm² |
| MOS | 4,600 µm² | 8,700 µm² |
| resistors | 1,900 µm² | 8,100 µm² |
| total | 20,200 µm² | 37,300 µm² |

At the present packing, 1.41 µm² of block per µm² of device, that is a block of at least
**0.062 mm²**, against the 0.04 mm² row. The two rows conflict at this topology's sensitivities and
the kit's statistics, and the design keeps the area row.

The present allocation is not the best one, however. The npn array takes more area than its share,
and the resistors take less. The best split of today's footprint would give sigma 4.07 mV (3σ
2.04 %): better, but still a FAIL.

Two routes would cut the needed area:
- an OTA input stage that needs no taps (a folded cascode, for instance). It removes the 3.2 mV tap
  term and cuts the OTA terms by x = 0.75.
  - The same bound, recomputed without the tap terms and with the OTA terms × 0.75, needs
    23,100 µm² of device footprint: a block of about **0.042 mm²**.
  - The best split of today's footprint would then give 3.30 mV (3σ 1.65 %).
  - This does not count the folded cascode's own added current sources, whose offsets would add to
    it.
- a rebalanced allocation: fewer npn units, wider R1/R2 units, larger OTA loads.

Even together, the two routes land at the edge of the area row. Neither was tried on the circuit at
this stop.
