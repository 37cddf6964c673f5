design: {vref_v: 0.6}
