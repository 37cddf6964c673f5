# design key the tool does not know (vref in mV under a made-up name): refused, one line
extends: ../../specs/bias_top.yaml
design:
  vref_mv: 600
