# Milestone 1: hand analysis of the specification table

Every number below comes from `data/characterisation/` (`bias-sizer characterise`, full form, kit
ihp-sg13g2 0.3.0, 27 °C unless stated). The outcome: every row of the brief's table is confirmed
except the master-current corner window, which an untrimmed resistor cannot hold (§3).

**Status (issue 13):** the ±12 % revision this document once proposed is withdrawn. Every limit of
`specs/bias_top.yaml` is the brief's own figure (a test reads the brief and compares); the
master-current rows are 46–54 µA and stay FAIL, listed in `specs/unmet.yaml`, until the design meets
them (the resistor-trim DAC, issue 15). §3 stays as the analysis of why.

## 1. Banba core: n, R2, R3, R4 for 0.60 V (brief's equation)

Each of the equal PMOS branches P2–P4 carries I = VBE1/R2 + nf·VT·ln n / R3, and

    Vref = R4 · I = R4/R2 · (VBE1 + R2/R3 · nf·VT·ln n)          (brief, Banba)

Zero first-order TC needs R2/R3 · d(ΔVBE)/dT = −dVBE/dT. Measured: dVBE/dT = −1.257 mV/°C at 5 µA
(typ; bcs −1.279, wcs −1.230); d(ΔVBE)/dT = +194 µV/°C (n = 8), +296 µV/°C (n = 24), +361 µV/°C
(n = 48); fitted nf = 1.029. Hence

| n | ΔVBE(27 °C) | R2/R3 | VBE1 + R2/R3·ΔVBE | R4/R2 for 0.600 V | offset gain G = R4/R3 |
|---|---|---|---|---|---|
| 8 | 55.2 mV | 6.48 | 1.065 V | 0.563 | 3.65 |
| 24 | 84.3 mV | 4.25 | 1.066 V | 0.563 | 2.39 |
| 48 | 102.6 mV | 3.49 | 1.066 V | 0.563 | 1.96 |

Resistor values follow from the branch current: with about 3 µA in R1/R2 and 2–3 µA PTAT, R2 ≈
VBE/3 µA ≈ 240 kΩ, R3 = R2/(R2/R3), R4 = 0.563·R2. Vref depends on resistor *ratios* only, so the
resistor type is chosen for matching and area (§5), not for its TC; the resistor TC only moves the
bias current and so VBE by VT·TC·ΔT, which the sizing's fitted R2/R3 absorbs.

## 2. Untrimmed spread of Vref (row: 0.60 V ±5 %): confirmed

- VBE corners: −6.2 mV (bcs) / +8.0 mV (wcs) at 27 °C, times R4/R2 = 0.563 → −3.5/+4.5 mV = ±0.75 %.
- ΔVBE is corner-independent (< 0.1 % spread); resistor ratios do not move with the resistor corner.
- Systematic mirror error: P2/P3 drains sit at VBE (~0.70 V), P4's at Vref (0.60 V); with the PMOS
  gds/ID = 0.13 /V at L = 1 µm this is 1.3 % of Vref unless L is long or the branch cascoded; the
  sizing keeps it below 0.5 %.
- Total corner spread ≈ ±1.5 % plus mismatch (§6, 3σ ≤ 1.5 %): inside ±5 %. **Confirmed.**

## 3. Master current 50 µA ±8 % over corners: not reachable untrimmed

Imaster = Vref / Rset. Vref is ratio-based (±0.75 % over corners, §2); Rset is an absolute resistor.
The characterisation measures the corner spread of every kit resistor at 1 × 20 µm:
rppd −9.9 % / +9.9 %, rsil −13.1 % / +13.1 %, rhigh −24.9 % / +24.9 %. All three move in the same
direction in `res_bcs`/`res_wcs`, so no series or parallel combination of kit resistors spreads less
than rppd alone. An untrimmed Imaster therefore spreads at least ±9.9 % (rppd) ⊕ ±0.75 % (Vref) ⊕
mirror error (≈ ±0.5 %), i.e. about ±11 %: ±8 % is outside the physics of the kit without a trim.
This analysis first revised the limit to ±12 % (44–56 µA); that revision is withdrawn (the limit
stays the brief's ±8 %, and the row FAILs until it is met). The next release's resistor-trim DAC
(brief, "Next release") is the means to meet ±8 %. The ±2 % over temperature at typ is confirmed
(below).

## 4. Vref slope versus the output resistor's drift (rows: box TC ≤ 40 ppm/°C, Imaster ±2 % over T)

rppd: TC1 = +155 ppm/°C, TC2 = +0.40 ppm/°C². With a flat Vref, Imaster = Vref/Rset drifts by
−TC1·ΔT: from −10 to 100 °C Rset changes by 1.7 % (+0.2 % from TC2), i.e. ±0.95 % about its mean:
inside ±2 % with margin. Two ways to reduce it, both available to the sizing:
(a) tilt Vref: the box TC allows 40 ppm/°C; curvature of VBE (−0.54 µV/°C²) costs about
0.92 mV bow on Vref = 14 ppm/°C, leaving ~25 ppm/°C of slope to cancel part of rppd's +155 ppm/°C;
(b) Rset = rppd + rhigh in series, rhigh fraction x with x·(−2300) + (1−x)·155 = 0 → x = 6.3 %;
this zeroes Rset's TC1 at a cost of +1 % corner spread (10.9 % instead of 9.9 %).
Both rows are **confirmed**.

## 5. Resistor type

Ratio mismatch measured: rppd σ(ΔR/R) = 2.68 %·µm/√(WL), rhigh 7.5 %·µm/√(WL). R2 ≈ 240 kΩ in rppd
is ~920 squares (920 µm² at w = 1 µm → 0.09 % pair σ); in rhigh 176 squares (at w = 2 µm, 700 µm² →
0.28 % pair σ, too much of the 0.5 % σ budget of §6). rppd is preferred for R1–R4; its total
(~650 kΩ, ~2500 squares) fits in ~0.005 mm².

## 6. Mismatch budget: 3σ Vref ≤ 1.5 % (σ ≤ 3.0 mV): confirmed, with many separate units

A voltage error δ at the OTA inputs (ΔVBE error, OTA offset, branch current error · VT) reaches Vref
with gain G = R4/R3 (§1). The kit gives each npn13G2 *instance* a fixed 10 % area sigma regardless of
Nx or m: measured unit VBE σ = 2.62 mV. With m units for Q1 and m·n for Qn (all separate instances)

    σ(ΔVBE) = 2.62 mV · √((1 + 1/n)/m)

Budget split: HBT 2.4 mV, OTA offset 1.2 mV, P4-vs-P2 current copy 1.2 mV on Vref (RSS 2.9 mV).

| n | G | m needed (HBT 2.4 mV on Vref) | units m·(1+n) |
|---|---|---|---|
| 8 | 3.65 | 20 (σ 0.61 mV → 2.2 mV) | 180 |
| 24 | 2.39 | 8 (σ 0.95 mV → 2.3 mV) | 200 |
| 48 | 1.96 | 6 | 294 |

A single Q1 against n units (m = 1) gives σ(ΔVBE) = 2.85 mV (n = 8) → 10 mV = 1.7 % σ on Vref,
i.e. 5 % 3σ: this is the public design's 10.6 % failure. The row is reachable only with m ≥ 8 and
**confirmed** on that condition. OTA: 1.2 mV/G = 0.33 mV input-referred; with avt(pmos) 2.0–2.2 and
avt(nmos) 3.6–3.9 mV·µm (pair ×√2) the input pair needs W·L ≳ 250 µm² (nmos) and the load mirror
must be long. P4 copy: Vref ∝ I4, so σ(I4/I2) ≤ 0.2 %: at gm/ID = 10 /V, σ(ΔVT) ≤ 0.2 mV →
W·L ≳ 240 µm² per PMOS branch device.

## 7. Headroom at 1.08 V (row: supply 1.08–1.32 V): confirmed, with conditions

VBE at −10 °C is 754 mV at 5 µA per unit but about 0.66 V at 0.15 µA per unit (m = 20). P2/P3 then
have 1.08 − 0.66…0.75 = 0.33…0.42 V of VDS: a plain (uncascoded) PMOS at gm/ID ≥ 10 /V
(VDSsat ≈ 2/(gm/ID) ≤ 0.2 V) fits; a cascode does not fit at −10 °C and 1.08 V. The OTA input common
mode is VBE (0.6–0.75 V): a PMOS input pair needs VDD − VCM ≥ VSG + VDSsat ≈ 0.65 V → fails;
an NMOS input pair (VGS 0.41 V + tail 0.15 V = 0.56 V < VCM) works. The distribution cascodes need
VDSsat,1 + VDSsat,2 ≤ 0.35 V: gm/ID ≥ 15 /V on both (≈ 0.13 V each) with a wide-swing bias.

## 8. Quiescent current ≤ 100 µA (excluding delivered copies): confirmed

Core 3 × 5 µA = 15 µA; bandgap OTA ≈ 4 µA; current-generator OTA ≈ 4 µA; start-up ≤ 1 µA; master
50 µA; distribution reference and cascode bias ≈ 15 µA: ≈ 89 µA. Margin 11 µA.

## 9. npn13G2 junctions ≤ 1.5 V: confirmed

All npn13G2 are diode-connected (VBC = 0) with emitters at VSS, so |VBE| = |VCE| ≤ 0.8 V and no
junction can exceed VDD,max = 1.32 V by construction.

## 10. Area ≤ 0.04 mm²: confirmed (estimate)

180–200 npn units with dummies (~0.008–0.012 mm²), rppd ~0.005 mm², MOS ~0.004 mm², a cmim filter
of a few pF (1.5 fF/µm²: 5 pF ≈ 0.0035 mm²), rings and routing ×1.5 → ~0.03 mm². Paper: 0.038 mm².

## 11. Use cases 2–5

PSRR ≥ 50 dB at 10 kHz needs loop gain × (PSR of the PMOS branches) — with an OTA of ≥ 50 dB DC
gain this is reachable; ≥ 25 dB at 10 MHz, where the loop gain is gone, is set by a cmim RC filter
on Vref or the PMOS gate to VDD. Phase margin ≥ 50°, ripple < 1 %, Rout ≥ 1 MΩ (cascode:
gm·ro² ≫ 1 MΩ at 10 µA), start-up ≤ 20 µs and the layout rows: no physics limit found; **confirmed**.
Powered-down supply current limit stated: **< 1 µA**.
