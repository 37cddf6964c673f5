# Vref mismatch: predicted by device, measured by class

Monte Carlo, typ, 27 C, 1.2 V, seed 1: mismatch of every class, then of one class alone

| mismatch in | runs (valid) | sigma(Vref) | 3-sigma Vref | 3-sigma Imaster |
|---|---|---|---|---|
| all | 40 (40) | 5.18 mV | 2.59 % | 2.67 % |
| mos | 40 (40) | 3.38 mV | 1.69 % | 1.94 % |
| hbt | 40 (40) | 2.45 mV | 1.22 % | 1.22 % |
| res | 40 (40) | 3.34 mV | 1.67 % | 1.78 % |

## Budget by device (typ, 27 C)

Predicted from device sensitivities: sigma(Vref) = 5.28 mV (3-sigma 2.64 %), sigma(Imaster) = 0.95 %

X is a gate or diode voltage (dVref/dX in V/V, sigma in mV) or a resistor chain's relative value (dVref/dX in mV per %, sigma in %).

| device | dVref/dX | sigma(X) | sigma(Vref) | share of variance |
|---|---|---|---|---|
| vq_q1_1: XQ1_1 (npn13G2 group of 32) | 5.61 | 0.463 mV | 2.59 mV | 24.2 % |
| rpb_r1a: R1A (rppd chain of 16 x 0.50/8.94, 74.9 kOhm) | -8.01 mV/% | 0.224 % | 1.79 mV | 11.5 % |
| rpb_r2b: R2B (rppd chain of 48 x 0.50/8.94, 224.6 kOhm) | -12.43 mV/% | 0.129 % | 1.61 mV | 9.3 % |
| rpb_r2a: R2A (rppd chain of 16 x 0.50/8.94, 74.9 kOhm) | 7.16 mV/% | 0.224 % | 1.60 mV | 9.2 % |
| xota_bg.vos_ml2: XML2 (pmos 6.76/10.00 m=1) | 4.87 | 0.268 mV | 1.30 mV | 6.1 % |
| xota_bg.vos_ml1: XML1 (pmos 6.76/10.00 m=1) | -4.87 | 0.268 mV | 1.30 mV | 6.1 % |
| rpb_r1b: R1B (rppd chain of 48 x 0.50/8.94, 224.6 kOhm) | 9.89 mV/% | 0.129 % | 1.28 mV | 5.9 % |
| vos_p3: XP3 (pmos 27.04/10.00 m=1) | 9.33 | 0.134 mV | 1.25 mV | 5.6 % |
| xota_bg.vos_mi1: XMI1 (nmos 18.79/32.57 m=1) | -7.75 | 0.158 mV | 1.22 mV | 5.4 % |
| xota_bg.vos_mi2: XMI2 (nmos 18.79/32.57 m=1) | 7.72 | 0.158 mV | 1.22 mV | 5.3 % |
| rpb_r3: R3 (rppd chain of 7 x 0.50/9.89, 36.1 kOhm) | -2.77 mV/% | 0.322 % | 0.89 mV | 2.8 % |
| rpb_r4: R4 (rppd chain of 35 x 0.50/9.44, 172.7 kOhm) | 5.99 mV/% | 0.147 % | 0.88 mV | 2.8 % |
| vq_qn1: XQN1 (npn13G2 group of 256) | -5.04 | 0.164 mV | 0.82 mV | 2.4 % |
| vos_p4: XP4 (pmos 27.04/10.00 m=1) | -5.96 | 0.134 mV | 0.80 mV | 2.3 % |
| vos_p2: XP2 (pmos 27.04/10.00 m=1) | -3.44 | 0.134 mV | 0.46 mV | 0.8 % |
| xota_bg.vos_mc1: XMC1 (nmos 8.76/1.00 m=1) | -0.14 | 1.320 mV | 0.18 mV | 0.1 % |
| xota_bg.vos_mc2: XMC2 (nmos 8.76/1.00 m=1) | 0.13 | 1.320 mV | 0.18 mV | 0.1 % |
| vos_p3c: XP3C (pmos 13.29/1.00 m=1) | 0.18 | 0.604 mV | 0.11 mV | 0.0 % |
| vos_p4c: XP4C (pmos 13.29/1.00 m=1) | -0.12 | 0.604 mV | 0.07 mV | 0.0 % |
| vos_bn1: XBN1 (nmos 6.55/4.00 m=1) | -0.06 | 0.763 mV | 0.05 mV | 0.0 % |

By kind: npn 2.72 mV, mos 2.98 mV, res 3.40 mV

## Mismatch row against the area row

Area the row needs at these sensitivities (sigma(Vref) <= 3.00 mV, each term's variance ~ 1/area, optimal split):

| kind | footprint now | footprint needed |
|---|---|---|
| res | 1948 um2 | 8059 um2 |
| mos | 4560 um2 | 8713 um2 |
| npn | 13719 um2 | 20532 um2 |
| total | 20228 um2 | 37304 um2 |

At the present packing (1.41 um2 of block per um2 of device) the block would be at least 0.0625 mm2 against the area row's 0.04 mm2 (now 0.0384 mm2).
The best split of the present footprint would give sigma(Vref) = 4.07 mV.
