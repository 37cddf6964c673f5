# temperature range written the wrong way round: refused, one line
extends: ../../specs/bias_top.yaml
design:
  temp_min_c: 100
  temp_max_c: -10
