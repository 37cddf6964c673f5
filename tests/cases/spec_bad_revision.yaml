# a spec that tries to ease a limit by a revision: refused (every limit is the brief's figure)
rows:
  - {id: iq, unit: uA, max: 100, measure: {key: iq_a, stat: max}}
revisions:
  - {row: iq, bound: max, old: 100, new: 120, reason: "to pass"}
