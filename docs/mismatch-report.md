# Vref mismatch: predicted by device, measured by class

Monte Carlo, typ, 27 C, 1.2 V, seed 1: mismatch of every class, then of one class alone

| mismatch in | runs (valid) | sigma(Vref) | 3-sigma Vref | 3-sigma Imaster |
|---|---|---|---|---|
| all | 40 (40) | 3.53 mV | 1.76 % | 2.30 % |
| mos | 40 (40) | 2.23 mV | 1.11 % | 1.77 % |
| hbt | 40 (40) | 2.22 mV | 1.11 % | 1.11 % |
| res | 40 (40) | 1.56 mV | 0.78 % | 0.80 % |

## Budget by device (typ, 27 C)

Predicted from device sensitivities: sigma(Vref) = 3.33 mV (3-sigma 1.66 %), sigma(Imaster) = 0.73 %

X is a gate or diode voltage (dVref/dX in V/V, sigma in mV) or a resistor chain's relative value (dVref/dX in mV per %, sigma in %).

| device | dVref/dX | sigma(X) | sigma(Vref) | share of variance |
|---|---|---|---|---|
| vq_q1_1: XQ1_1 (npn13G2 group of 24 x Nx=1) | 3.79 | 0.538 mV | 2.04 mV | 37.6 % |
| vq_qn1: XQN1 (npn13G2 group of 60 x Nx=10) | -3.22 | 0.340 mV | 1.09 mV | 10.8 % |
| xota_bg.vos_ml2: XML2 (pmos 6.76/10.00 m=1) | 3.78 | 0.268 mV | 1.01 mV | 9.3 % |
| xota_bg.vos_ml1: XML1 (pmos 6.76/10.00 m=1) | -3.78 | 0.268 mV | 1.01 mV | 9.3 % |
| vos_p3: XP3 (pmos 39.59/14.64 m=1) | 8.25 | 0.092 mV | 0.75 mV | 5.1 % |
| xota_bg.vos_mi1: XMI1 (nmos 13.21/51.59 m=1) | -4.50 | 0.150 mV | 0.67 mV | 4.1 % |
| xota_bg.vos_mi2: XMI2 (nmos 13.21/51.59 m=1) | 4.49 | 0.150 mV | 0.67 mV | 4.1 % |
| rpb_r4: R4 (rppd chain of 17 x 0.69/27.09, 172.3 kOhm) | 6.00 mV/% | 0.106 % | 0.64 mV | 3.7 % |
| rpb_r1a: R1A (rppd chain of 4 x 0.69/24.98, 37.4 kOhm) | -2.74 mV/% | 0.228 % | 0.62 mV | 3.5 % |
| rpb_r2b: R2B (rppd chain of 28 x 0.69/24.98, 261.9 kOhm) | -7.02 mV/% | 0.086 % | 0.60 mV | 3.3 % |
| vos_p4: XP4 (pmos 39.59/14.64 m=1) | -5.94 | 0.092 mV | 0.54 mV | 2.7 % |
| rpb_r2a: R2A (rppd chain of 4 x 0.69/24.98, 37.4 kOhm) | 2.32 mV/% | 0.228 % | 0.53 mV | 2.5 % |
| rpb_r3: R3 (rppd chain of 5 x 0.69/30.23, 56.5 kOhm) | -2.73 mV/% | 0.185 % | 0.51 mV | 2.3 % |
| rpb_r1b: R1B (rppd chain of 28 x 0.69/24.98, 261.9 kOhm) | 4.06 mV/% | 0.086 % | 0.35 mV | 1.1 % |
| vos_p2: XP2 (pmos 39.59/14.64 m=1) | -2.34 | 0.092 mV | 0.21 mV | 0.4 % |
| vos_p3c: XP3C (pmos 13.29/1.00 m=1) | 0.16 | 0.604 mV | 0.10 mV | 0.1 % |
| vos_p4c: XP4C (pmos 13.29/1.00 m=1) | -0.12 | 0.604 mV | 0.07 mV | 0.0 % |
| xota_bg.vos_mc1: XMC1 (nmos 35.03/1.00 m=1) | -0.08 | 0.660 mV | 0.05 mV | 0.0 % |
| xota_bg.vos_mc2: XMC2 (nmos 35.03/1.00 m=1) | 0.08 | 0.660 mV | 0.05 mV | 0.0 % |
| vos_bn1: XBN1 (nmos 6.55/4.00 m=1) | -0.05 | 0.763 mV | 0.04 mV | 0.0 % |

By kind: npn 2.32 mV, mos 1.97 mV, res 1.35 mV

## Mismatch row against the area row

Area the row needs at these sensitivities (sigma(Vref) <= 3.00 mV, each term's variance ~ 1/area, optimal split):

| kind | footprint now | footprint needed |
|---|---|---|
| mos | 5892 um2 | 4315 um2 |
| res | 2896 um2 | 2701 um2 |
| npn | 11104 um2 | 10877 um2 |
| total | 19892 um2 | 17893 um2 |

At the present packing (1.45 um2 of block per um2 of device) the block would be at least 0.0388 mm2 against the area row's 0.04 mm2 (now 0.0388 mm2).
The best split of the present footprint would give sigma(Vref) = 2.85 mV.
This bound lets every device grow; the loop does not: the OTA input pair and loads are held by the bandgap loop's phase margin (their gates are its second pole and mirror pole). The sizing's mismatch allocation (sizing report) keeps those bounds.
