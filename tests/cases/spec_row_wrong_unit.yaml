# a row whose unit is not a unit of what it measures (box TC in uA): refused, one line
rows:
  - {id: box_tc, unit: uA, max: 40, measure: {key: box_tc_ppm, stat: max}}
