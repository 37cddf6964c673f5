# Variant: a 40 uA master current (the brief's +-8 % window around it). Its table prints its own targets.
extends: ../../specs/bias_top.yaml
design:
  imaster_a: 40 uA
limits:
  imaster_min: {min: 36.8}
  imaster_max: {max: 43.2}
