# Variant: the default spec with the core resistors R1..R4 forced to rhigh (the brief: "rppd or
# rhigh resistors"); sized from rhigh's own characterised data.
extends: ../../specs/bias_top.yaml
design:
  resistor: rhigh
