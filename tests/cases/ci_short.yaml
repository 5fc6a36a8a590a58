# What `make test` simulates and signs off, once, before pytest (oxladder run --config this).
# The short form: typical and the two extreme corners, an 8-seed Monte Carlo per block; every
# block laid out, DRC- and LVS-checked.  Narrowed per block to what the tests judge:
form: short
mc_seeds: 8
plan:
  # the whole chain at typical only (its code sweep is a 256 us transient of the chain)
  top: {conditions: [tt_27C_1v8]}
  # every extracted op-amp bench at the three short-form conditions (default: pex all)
  opamp: {}
  # the ladder's extraction in the code sweep at typical (INL/DNL after layout)
  dac: {pex: [codesweep], pex_conditions: [tt_27C_1v8]}
  # reference and bias: laid out, DRC and LVS; not re-simulated on the extraction
  bandgap: {pex: none}
  bias: {pex: none}
