# Variant: a 0.55 V reference (Vref's own +-5 % window). Its table prints its own targets.
extends: ../../specs/bias_top.yaml
design:
  vref_v: 550 mV
limits:
  vref_min: {min: 0.5225}
  vref_max: {max: 0.5775}
