# a spec with a key the tool does not know (an input of the refusal test)
rows:
  - {id: iq, unit: uA, max: 100, measure: {key: iq_a, stat: max}}
resistor: rhigh
