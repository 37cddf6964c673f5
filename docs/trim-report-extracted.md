# Trim report: the default design, extracted view (short form)

`bias-sizer verify --view extracted --short --spec specs/bias_top.yaml` on the RC extraction of the
drawn block with its trim DACs (`bias-sizer pex`), run at commit 6150bbc (the layout of the port pins on the
edges; the benches and the extraction code are the same at the later commits). The trim bench steps every code
of each DAC at 27 °C and 1.2 V at every corner the extracted short form visits and keeps the code nearest the
target (Imaster 50 µA, Vref 0.600 V); the table is `build/reports/trim_extracted.md`.

| DAC | corner | code needed | untrimmed | trimmed | error | LSB | smallest step | max abs DNL | max abs INL | reach (below..above the target) |
|---|---|---|---|---|---|---|---|---|---|---|
| TRIMI | tt/typ/typ | 4 of 0..7 (default 4) | 49.22 uA | 49.22 uA | -1.57 % | 5.36 % | 0.998 LSB | 0.004 LSB | 0.005 LSB | -22.7 .. +14.3 % |
| TRIMV | tt/typ/typ | 4 of 0..7 (default 4) | 0.6015 V | 0.6015 V | +0.25 % | 1.03 % | 0.999 LSB | 0.001 LSB | 0.001 LSB | -3.9 .. +3.4 % |
| TRIMI | ss/wcs/wcs | 6 of 0..7 (default 4) | 45.13 uA | 49.96 uA | -0.07 % | 5.37 % | 0.997 LSB | 0.005 LSB | 0.006 LSB | -29.1 .. +4.8 % |
| TRIMV | ss/wcs/wcs | 3 of 0..7 (default 4) | 0.6047 V | 0.5985 V | -0.25 % | 1.03 % | 0.999 LSB | 0.001 LSB | 0.001 LSB | -3.4 .. +3.9 % |
| TRIMI | ff/bcs/bcs | 3 of 0..7 (default 4) | 54.25 uA | 51.35 uA | +2.70 % | 5.36 % | 0.998 LSB | 0.004 LSB | 0.004 LSB | -14.8 .. +25.9 % |
| TRIMV | ff/bcs/bcs | 4 of 0..7 (default 4) | 0.5992 V | 0.5992 V | -0.13 % | 1.03 % | 0.999 LSB | 0.002 LSB | 0.002 LSB | -4.3 .. +3.0 % |
| TRIMI | ss/wcs/bcs | 2 of 0..7 (default 4) | 55.08 uA | 49.17 uA | -1.67 % | 5.37 % | 0.996 LSB | 0.006 LSB | 0.007 LSB | -13.5 .. +27.9 % |
| TRIMV | ss/wcs/bcs | 3 of 0..7 (default 4) | 0.6082 V | 0.6019 V | +0.32 % | 1.03 % | 0.999 LSB | 0.002 LSB | 0.002 LSB | -2.8 .. +4.5 % |
| TRIMI | ff/bcs/wcs | 6 of 0..7 (default 4) | 44.45 uA | 49.21 uA | -1.58 % | 5.36 % | 0.999 LSB | 0.002 LSB | 0.002 LSB | -30.2 .. +3.2 % |
| TRIMV | ff/bcs/wcs | 5 of 0..7 (default 4) | 0.5958 V | 0.6019 V | +0.32 % | 1.03 % | 0.999 LSB | 0.001 LSB | 0.001 LSB | -4.8 .. +2.4 % |
