# Variant: a 40 uA master current held to +-5 % (issue 15: another tolerance gets another trim range
# and step from the sizing rule). Its table prints its own targets.
extends: ../../specs/bias_top.yaml
design:
  imaster_a: 40 uA
limits:
  imaster_min: {min: 38.0}
  imaster_max: {max: 42.0}
