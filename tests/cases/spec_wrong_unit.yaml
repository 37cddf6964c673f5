# a reference voltage given as a current: refused, one line
extends: ../../specs/bias_top.yaml
design:
  vref_v: 50 uA
