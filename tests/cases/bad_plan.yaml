# a run plan naming a condition the short form does not run
form: short
plan:
  top: {conditions: [ss_27C_1v8]}
