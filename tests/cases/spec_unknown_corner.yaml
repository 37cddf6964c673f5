# a short-form corner the kit does not have: refused, one line
extends: ../../specs/bias_top.yaml
design:
  corners:
    short: [typ, xx/wcs/wcs, ff/bcs/bcs]
