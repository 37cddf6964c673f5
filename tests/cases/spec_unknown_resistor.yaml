# a resistor type the brief does not offer for the core: refused, one line
extends: ../../specs/bias_top.yaml
design:
  resistor: rsil
