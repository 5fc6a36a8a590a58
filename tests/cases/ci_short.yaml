# What `make test` simulates and signs off, once, before pytest (oxladder run --config this).
# The short form: typical and the two extreme corners, an 8-seed Monte Carlo per block; every
# block laid out, DRC- and LVS-checked.  Narrowed per block to what the tests judge; what this
# plan leaves out is judged by `make` (the full form), and whatever is not met there is on the
# unmet list (oxladder/spec/unmet.yaml).
form: short
mc_seeds: 8
plan:
  # the whole chain at typical and the two extremes like every block (the specification's CI
  # paragraph); its layout is checked (DRC, LVS, area), its extraction is re-run by `make` only
  top: {pex: none}
  # every op-amp bench expected on the extraction at the three short-form conditions
  opamp: {}
  # the ladder's extraction in the code sweep at typical (INL/DNL after layout)
  dac: {pex: [codesweep], pex_conditions: [tt_27C_1v8]}
  # reference and bias: laid out, DRC and LVS; not re-simulated on the extraction
  bandgap: {pex: none}
  bias: {pex: none}
