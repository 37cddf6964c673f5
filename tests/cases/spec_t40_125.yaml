# Variant: the default spec over -40..125 C (automotive-style range), an input of the
# re-targeting test: the sizing, every bench and the table must follow the range (or refuse it,
# naming the row that cannot be met and why).
extends: ../../specs/bias_top.yaml
design:
  temp_min_c: -40.0
  temp_max_c: 125.0
