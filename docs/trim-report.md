# Trim report: the default design, full form (45 corners)

`bias-sizer verify` (full form) on the default spec, schematic with the trim DACs. The trim bench
(`benches/trim.sp.j2`) steps every code of each DAC at 27 °C and 1.2 V at every corner and keeps the
code nearest the target (Imaster 50 µA, Vref 0.600 V); the table is `build/reports/trim_schematic.md`
of that run.

Summary over the 45 corners:
- **TRIMI** (3 bits, LSB 5.36–5.38 %): the corners need codes 2 (RES bcs, 15 corners), 4 (typ, 15)
  and 6 (wcs, 15) of 0..7. Untrimmed 45.22–56.22 µA at 27 °C, 1.2 V; trimmed 49.44–50.82 µA
  (−1.12 .. +1.64 %). Smallest step 0.995 LSB, largest |DNL| 0.005 LSB, |INL| 0.008 LSB. At every corner
  the lowest code reaches at least 11.7 % below the target and the highest at least 5.0 % above it.
- **TRIMV** (3 bits, LSB 1.036 %): codes 3 (10 corners), 4 (24) and 5 (11). Untrimmed 0.5938–0.6057 V;
  trimmed 0.5970–0.6030 V (±0.50 %). DNL and INL below 0.0001 LSB (the fine string is one run of equal
  segments). The lowest code reaches at least 3.2 % below
  the target and the highest at least 2.1 % above it at every corner.
- After the trim, over −10..100 °C and 1.08/1.2/1.32 V at all 45 corners (DC bench at the chosen
  codes): Imaster 48.73–51.02 µA (row 46–54 µA), delivered 10 µA outputs 9.727–10.30 µA (9.2–10.8);
  untrimmed the master spans 44.52–56.39 µA.

| DAC | corner | code needed | untrimmed | trimmed | error | LSB | smallest step | max abs DNL | max abs INL | reach (below..above the target) |
|---|---|---|---|---|---|---|---|---|---|---|
| TRIMI | tt/typ/typ | 4 of 0..7 (default 4) | 50.13 uA | 50.13 uA | +0.27 % | 5.37 % | 0.997 LSB | 0.003 LSB | 0.005 LSB | -21.3 .. +16.4 % |
| TRIMV | tt/typ/typ | 4 of 0..7 (default 4) | 0.5993 V | 0.5993 V | -0.12 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.3 .. +3.0 % |
| TRIMI | tt/typ/bcs | 2 of 0..7 (default 4) | 55.76 uA | 49.78 uA | -0.45 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.006 LSB | -12.5 .. +29.5 % |
| TRIMV | tt/typ/bcs | 4 of 0..7 (default 4) | 0.6009 V | 0.6009 V | +0.14 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.0 .. +3.3 % |
| TRIMI | tt/typ/wcs | 6 of 0..7 (default 4) | 45.53 uA | 50.41 uA | +0.82 % | 5.37 % | 0.999 LSB | 0.003 LSB | 0.004 LSB | -28.5 .. +5.7 % |
| TRIMV | tt/typ/wcs | 4 of 0..7 (default 4) | 0.5978 V | 0.5978 V | -0.36 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.5 .. +2.7 % |
| TRIMI | tt/bcs/typ | 4 of 0..7 (default 4) | 49.84 uA | 49.84 uA | -0.32 % | 5.37 % | 0.998 LSB | 0.003 LSB | 0.005 LSB | -21.7 .. +15.7 % |
| TRIMV | tt/bcs/typ | 5 of 0..7 (default 4) | 0.5958 V | 0.6019 V | +0.32 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.8 .. +2.4 % |
| TRIMI | tt/bcs/bcs | 2 of 0..7 (default 4) | 55.44 uA | 49.49 uA | -1.03 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.006 LSB | -13.0 .. +28.7 % |
| TRIMV | tt/bcs/bcs | 4 of 0..7 (default 4) | 0.5973 V | 0.5973 V | -0.44 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.6 .. +2.7 % |
| TRIMI | tt/bcs/wcs | 6 of 0..7 (default 4) | 45.26 uA | 50.11 uA | +0.22 % | 5.37 % | 0.999 LSB | 0.003 LSB | 0.004 LSB | -28.9 .. +5.1 % |
| TRIMV | tt/bcs/wcs | 5 of 0..7 (default 4) | 0.5943 V | 0.6005 V | +0.08 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -5.1 .. +2.1 % |
| TRIMI | tt/wcs/typ | 4 of 0..7 (default 4) | 50.52 uA | 50.52 uA | +1.03 % | 5.37 % | 0.999 LSB | 0.003 LSB | 0.004 LSB | -20.7 .. +17.3 % |
| TRIMV | tt/wcs/typ | 3 of 0..7 (default 4) | 0.6039 V | 0.5976 V | -0.40 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.5 .. +3.8 % |
| TRIMI | tt/wcs/bcs | 2 of 0..7 (default 4) | 56.19 uA | 50.16 uA | +0.31 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.005 LSB | -11.8 .. +30.4 % |
| TRIMV | tt/wcs/bcs | 3 of 0..7 (default 4) | 0.6054 V | 0.5992 V | -0.14 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.3 .. +4.0 % |
| TRIMI | tt/wcs/wcs | 6 of 0..7 (default 4) | 45.87 uA | 50.79 uA | +1.59 % | 5.37 % | 0.999 LSB | 0.003 LSB | 0.004 LSB | -28.0 .. +6.5 % |
| TRIMV | tt/wcs/wcs | 4 of 0..7 (default 4) | 0.6024 V | 0.6024 V | +0.40 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.8 .. +3.5 % |
| TRIMI | ss/typ/typ | 4 of 0..7 (default 4) | 50.15 uA | 50.15 uA | +0.30 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.007 LSB | -21.3 .. +16.4 % |
| TRIMV | ss/typ/typ | 4 of 0..7 (default 4) | 0.5996 V | 0.5996 V | -0.07 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.2 .. +3.0 % |
| TRIMI | ss/typ/bcs | 2 of 0..7 (default 4) | 55.78 uA | 49.78 uA | -0.43 % | 5.38 % | 0.997 LSB | 0.004 LSB | 0.008 LSB | -12.5 .. +29.5 % |
| TRIMV | ss/typ/bcs | 4 of 0..7 (default 4) | 0.6011 V | 0.6011 V | +0.19 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.0 .. +3.3 % |
| TRIMI | ss/typ/wcs | 6 of 0..7 (default 4) | 45.54 uA | 50.43 uA | +0.85 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.007 LSB | -28.5 .. +5.7 % |
| TRIMV | ss/typ/wcs | 4 of 0..7 (default 4) | 0.5981 V | 0.5981 V | -0.31 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.4 .. +2.8 % |
| TRIMI | ss/bcs/typ | 4 of 0..7 (default 4) | 49.86 uA | 49.86 uA | -0.29 % | 5.38 % | 0.997 LSB | 0.004 LSB | 0.008 LSB | -21.8 .. +15.8 % |
| TRIMV | ss/bcs/typ | 5 of 0..7 (default 4) | 0.596 V | 0.6022 V | +0.37 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.8 .. +2.4 % |
| TRIMI | ss/bcs/bcs | 2 of 0..7 (default 4) | 55.46 uA | 49.49 uA | -1.02 % | 5.38 % | 0.997 LSB | 0.004 LSB | 0.008 LSB | -13.0 .. +28.8 % |
| TRIMV | ss/bcs/bcs | 4 of 0..7 (default 4) | 0.5976 V | 0.5976 V | -0.40 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.5 .. +2.7 % |
| TRIMI | ss/bcs/wcs | 6 of 0..7 (default 4) | 45.27 uA | 50.13 uA | +0.26 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.007 LSB | -28.9 .. +5.1 % |
| TRIMV | ss/bcs/wcs | 5 of 0..7 (default 4) | 0.5946 V | 0.6008 V | +0.13 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -5.0 .. +2.2 % |
| TRIMI | ss/wcs/typ | 4 of 0..7 (default 4) | 50.53 uA | 50.53 uA | +1.07 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.007 LSB | -20.7 .. +17.3 % |
| TRIMV | ss/wcs/typ | 3 of 0..7 (default 4) | 0.6041 V | 0.5979 V | -0.35 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.5 .. +3.8 % |
| TRIMI | ss/wcs/bcs | 2 of 0..7 (default 4) | 56.21 uA | 50.16 uA | +0.33 % | 5.38 % | 0.997 LSB | 0.004 LSB | 0.008 LSB | -11.8 .. +30.5 % |
| TRIMV | ss/wcs/bcs | 3 of 0..7 (default 4) | 0.6057 V | 0.5995 V | -0.09 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.2 .. +4.1 % |
| TRIMI | ss/wcs/wcs | 6 of 0..7 (default 4) | 45.89 uA | 50.81 uA | +1.63 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.006 LSB | -28.0 .. +6.5 % |
| TRIMV | ss/wcs/wcs | 4 of 0..7 (default 4) | 0.6027 V | 0.6027 V | +0.45 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.7 .. +3.6 % |
| TRIMI | ff/typ/typ | 4 of 0..7 (default 4) | 50.09 uA | 50.09 uA | +0.18 % | 5.36 % | 1.000 LSB | 0.001 LSB | 0.001 LSB | -21.3 .. +16.3 % |
| TRIMV | ff/typ/typ | 4 of 0..7 (default 4) | 0.5988 V | 0.5988 V | -0.20 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.3 .. +2.9 % |
| TRIMI | ff/typ/bcs | 2 of 0..7 (default 4) | 55.71 uA | 49.74 uA | -0.52 % | 5.36 % | 0.999 LSB | 0.001 LSB | 0.002 LSB | -12.5 .. +29.3 % |
| TRIMV | ff/typ/bcs | 4 of 0..7 (default 4) | 0.6003 V | 0.6003 V | +0.06 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.1 .. +3.2 % |
| TRIMI | ff/typ/wcs | 6 of 0..7 (default 4) | 45.49 uA | 50.36 uA | +0.72 % | 5.36 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -28.5 .. +5.6 % |
| TRIMV | ff/typ/wcs | 4 of 0..7 (default 4) | 0.5974 V | 0.5974 V | -0.44 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.6 .. +2.7 % |
| TRIMI | ff/bcs/typ | 4 of 0..7 (default 4) | 49.8 uA | 49.8 uA | -0.41 % | 5.36 % | 1.000 LSB | 0.001 LSB | 0.001 LSB | -21.8 .. +15.6 % |
| TRIMV | ff/bcs/typ | 5 of 0..7 (default 4) | 0.5953 V | 0.6014 V | +0.24 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.9 .. +2.3 % |
| TRIMI | ff/bcs/bcs | 2 of 0..7 (default 4) | 55.39 uA | 49.45 uA | -1.10 % | 5.36 % | 0.999 LSB | 0.001 LSB | 0.002 LSB | -13.0 .. +28.6 % |
| TRIMV | ff/bcs/bcs | 5 of 0..7 (default 4) | 0.5968 V | 0.603 V | +0.50 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.7 .. +2.6 % |
| TRIMI | ff/bcs/wcs | 6 of 0..7 (default 4) | 45.22 uA | 50.07 uA | +0.13 % | 5.36 % | 0.999 LSB | 0.001 LSB | 0.002 LSB | -29.0 .. +5.0 % |
| TRIMV | ff/bcs/wcs | 5 of 0..7 (default 4) | 0.5938 V | 0.6 V | -0.00 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -5.1 .. +2.1 % |
| TRIMI | ff/wcs/typ | 4 of 0..7 (default 4) | 50.47 uA | 50.47 uA | +0.94 % | 5.36 % | 0.999 LSB | 0.002 LSB | 0.002 LSB | -20.7 .. +17.2 % |
| TRIMV | ff/wcs/typ | 3 of 0..7 (default 4) | 0.6034 V | 0.5971 V | -0.48 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.6 .. +3.7 % |
| TRIMI | ff/wcs/bcs | 2 of 0..7 (default 4) | 56.14 uA | 50.12 uA | +0.23 % | 5.36 % | 0.999 LSB | 0.002 LSB | 0.003 LSB | -11.8 .. +30.3 % |
| TRIMV | ff/wcs/bcs | 3 of 0..7 (default 4) | 0.6049 V | 0.5987 V | -0.22 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.4 .. +4.0 % |
| TRIMI | ff/wcs/wcs | 6 of 0..7 (default 4) | 45.83 uA | 50.75 uA | +1.49 % | 5.36 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -28.0 .. +6.4 % |
| TRIMV | ff/wcs/wcs | 4 of 0..7 (default 4) | 0.6019 V | 0.6019 V | +0.32 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.8 .. +3.4 % |
| TRIMI | sf/typ/typ | 4 of 0..7 (default 4) | 50.09 uA | 50.09 uA | +0.19 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.006 LSB | -21.4 .. +16.3 % |
| TRIMV | sf/typ/typ | 4 of 0..7 (default 4) | 0.599 V | 0.599 V | -0.17 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.3 .. +2.9 % |
| TRIMI | sf/typ/bcs | 2 of 0..7 (default 4) | 55.72 uA | 49.73 uA | -0.53 % | 5.37 % | 0.995 LSB | 0.005 LSB | 0.007 LSB | -12.5 .. +29.4 % |
| TRIMV | sf/typ/bcs | 4 of 0..7 (default 4) | 0.6005 V | 0.6005 V | +0.09 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.1 .. +3.2 % |
| TRIMI | sf/typ/wcs | 6 of 0..7 (default 4) | 45.49 uA | 50.37 uA | +0.75 % | 5.37 % | 0.998 LSB | 0.003 LSB | 0.005 LSB | -28.6 .. +5.6 % |
| TRIMV | sf/typ/wcs | 4 of 0..7 (default 4) | 0.5975 V | 0.5975 V | -0.41 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.5 .. +2.7 % |
| TRIMI | sf/bcs/typ | 4 of 0..7 (default 4) | 49.8 uA | 49.8 uA | -0.40 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.006 LSB | -21.8 .. +15.6 % |
| TRIMV | sf/bcs/typ | 5 of 0..7 (default 4) | 0.5954 V | 0.6016 V | +0.27 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.9 .. +2.3 % |
| TRIMI | sf/bcs/bcs | 2 of 0..7 (default 4) | 55.4 uA | 49.44 uA | -1.12 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.007 LSB | -13.1 .. +28.6 % |
| TRIMV | sf/bcs/bcs | 4 of 0..7 (default 4) | 0.597 V | 0.597 V | -0.50 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.6 .. +2.6 % |
| TRIMI | sf/bcs/wcs | 6 of 0..7 (default 4) | 45.23 uA | 50.08 uA | +0.15 % | 5.37 % | 0.998 LSB | 0.003 LSB | 0.005 LSB | -29.0 .. +5.0 % |
| TRIMV | sf/bcs/wcs | 5 of 0..7 (default 4) | 0.594 V | 0.6002 V | +0.03 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -5.1 .. +2.1 % |
| TRIMI | sf/wcs/typ | 4 of 0..7 (default 4) | 50.48 uA | 50.48 uA | +0.96 % | 5.37 % | 0.998 LSB | 0.003 LSB | 0.006 LSB | -20.8 .. +17.2 % |
| TRIMV | sf/wcs/typ | 3 of 0..7 (default 4) | 0.6035 V | 0.5973 V | -0.45 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.6 .. +3.7 % |
| TRIMI | sf/wcs/bcs | 2 of 0..7 (default 4) | 56.15 uA | 50.11 uA | +0.23 % | 5.37 % | 0.998 LSB | 0.004 LSB | 0.007 LSB | -11.9 .. +30.4 % |
| TRIMV | sf/wcs/bcs | 3 of 0..7 (default 4) | 0.6051 V | 0.5988 V | -0.19 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.3 .. +4.0 % |
| TRIMI | sf/wcs/wcs | 6 of 0..7 (default 4) | 45.84 uA | 50.76 uA | +1.52 % | 5.37 % | 0.999 LSB | 0.003 LSB | 0.005 LSB | -28.0 .. +6.4 % |
| TRIMV | sf/wcs/wcs | 4 of 0..7 (default 4) | 0.6021 V | 0.6021 V | +0.35 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.8 .. +3.5 % |
| TRIMI | fs/typ/typ | 4 of 0..7 (default 4) | 50.16 uA | 50.16 uA | +0.32 % | 5.37 % | 0.999 LSB | 0.003 LSB | 0.004 LSB | -21.2 .. +16.5 % |
| TRIMV | fs/typ/typ | 4 of 0..7 (default 4) | 0.5995 V | 0.5995 V | -0.08 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.2 .. +3.0 % |
| TRIMI | fs/typ/bcs | 2 of 0..7 (default 4) | 55.79 uA | 49.81 uA | -0.38 % | 5.37 % | 0.999 LSB | 0.003 LSB | 0.004 LSB | -12.4 .. +29.5 % |
| TRIMV | fs/typ/bcs | 4 of 0..7 (default 4) | 0.6011 V | 0.6011 V | +0.19 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.0 .. +3.3 % |
| TRIMI | fs/typ/wcs | 6 of 0..7 (default 4) | 45.55 uA | 50.43 uA | +0.87 % | 5.36 % | 0.999 LSB | 0.002 LSB | 0.003 LSB | -28.5 .. +5.8 % |
| TRIMV | fs/typ/wcs | 4 of 0..7 (default 4) | 0.5981 V | 0.5981 V | -0.32 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.5 .. +2.8 % |
| TRIMI | fs/bcs/typ | 4 of 0..7 (default 4) | 49.87 uA | 49.87 uA | -0.27 % | 5.37 % | 0.999 LSB | 0.003 LSB | 0.004 LSB | -21.7 .. +15.8 % |
| TRIMV | fs/bcs/typ | 5 of 0..7 (default 4) | 0.596 V | 0.6022 V | +0.36 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.8 .. +2.4 % |
| TRIMI | fs/bcs/bcs | 2 of 0..7 (default 4) | 55.47 uA | 49.52 uA | -0.96 % | 5.37 % | 0.999 LSB | 0.003 LSB | 0.004 LSB | -12.9 .. +28.8 % |
| TRIMV | fs/bcs/bcs | 4 of 0..7 (default 4) | 0.5976 V | 0.5976 V | -0.40 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -4.5 .. +2.7 % |
| TRIMI | fs/bcs/wcs | 6 of 0..7 (default 4) | 45.28 uA | 50.14 uA | +0.27 % | 5.36 % | 0.999 LSB | 0.002 LSB | 0.003 LSB | -28.9 .. +5.1 % |
| TRIMV | fs/bcs/wcs | 5 of 0..7 (default 4) | 0.5946 V | 0.6007 V | +0.12 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -5.0 .. +2.2 % |
| TRIMI | fs/wcs/typ | 4 of 0..7 (default 4) | 50.54 uA | 50.54 uA | +1.09 % | 5.36 % | 0.999 LSB | 0.003 LSB | 0.003 LSB | -20.6 .. +17.3 % |
| TRIMV | fs/wcs/typ | 3 of 0..7 (default 4) | 0.6041 V | 0.5978 V | -0.36 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.5 .. +3.8 % |
| TRIMI | fs/wcs/bcs | 2 of 0..7 (default 4) | 56.22 uA | 50.19 uA | +0.38 % | 5.37 % | 0.999 LSB | 0.003 LSB | 0.004 LSB | -11.7 .. +30.5 % |
| TRIMV | fs/wcs/bcs | 3 of 0..7 (default 4) | 0.6057 V | 0.5994 V | -0.10 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.2 .. +4.1 % |
| TRIMI | fs/wcs/wcs | 6 of 0..7 (default 4) | 45.9 uA | 50.82 uA | +1.64 % | 5.36 % | 0.999 LSB | 0.002 LSB | 0.002 LSB | -27.9 .. +6.6 % |
| TRIMV | fs/wcs/wcs | 4 of 0..7 (default 4) | 0.6027 V | 0.6027 V | +0.44 % | 1.04 % | 1.000 LSB | 0.000 LSB | 0.000 LSB | -3.7 .. +3.6 % |
