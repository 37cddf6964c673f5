rows: [ {id: a, measure: {key: x
