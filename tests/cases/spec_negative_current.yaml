design: {vref_v: 0.6, imaster_a: -5.0e-6}
rows:
  - {id: iq, unit: uA, max: 100, measure: {key: iq_a, stat: max}}
