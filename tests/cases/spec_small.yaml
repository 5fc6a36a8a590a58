rows:
  - {id: amp.gain, block: amp, bench: ac, measure: gain_db, unit: dB,
     specified: {text: ">= 80 dB", min: 80}, limit: {min: 80}, where: corners}
  - {id: amp.offset_mc, block: amp, bench: mc, measure: vos_mv, unit: mV,
     specified: null, limit: {abs_max: 5}, where: mc, mc: true, stat: mean_3sigma}
