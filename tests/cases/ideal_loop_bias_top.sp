* Synthetic bias_top for the loop-probe bench test (ideal elements: a bench fixture, not a circuit).
* Two identical two-pole negative-feedback loops, probed with opposite probe orientations:
*   T(s) = gm1 R1 / (1 + s R1 C1) * gm2 (R2 || RIN) / (1 + s (R2 || RIN) C2)
*   gm1 = gm2 = 1 mS, R1 = 100 k, C1 = 1.5915 nF (1 kHz), R2 = RIN = 10 k (5 k), C2 = 159.15 pF (200 kHz)
* RIN loads the probe's input side, so a voltage-only injection would not give T.
.subckt loop2 in out
G1 a 0 in 0 1m
R1 a 0 100k
C1 a 0 1.5915n
G2 0 out a 0 1m
R2 out 0 10k
C2 out 0 159.15p
RIN in 0 10k
.ends loop2
.subckt bias_top VDD VSS VSSM PD VREF ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2
XL1 in1 out1 loop2
VLOOP_BG in1 out1 0
XL2 in2 out2 loop2
VLOOP_CG out2 in2 0
RT1 VDD VREF 1k
RT2 VREF VSS 1k
RT3 VSSM VSS 1k
.ends bias_top
