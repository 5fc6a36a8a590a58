# oxladder unmet list: every (spec row, stage, condition) the design does not meet yet.
#
# One entry per row and stage; `conditions` are condition names or shell-style patterns
# (`*_1v62`; `*` also covers a row whose bench did not run at all) and must cover only
# conditions that are not met.  `last` is the record of the run that last measured the row (its
# value, or null when nothing has measured it; the condition of that value; the date and form
# of that run): a record, never shown as a figure of a later run.  `limit` and `brief` are the
# spec table's own words (oxladder/spec/spec.yaml); the loader refuses any other.
#
# Every run is held to this list (oxladder/unmet.py): a row that fails, errors or is missing
# and is not listed fails the run; a listed row that the run measured and passed fails it too
# (take the entry off).  `make test` judges the short-form conditions it runs, `make` the full
# form.  No release is cut while the list holds a row (`make release`).
entries:
  # ---------------- op-amp after extraction ----------------
  - row: opamp.cmfb_pm
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: ">= 60 deg"
    brief: "-"
    why: >-
      The CMFB loop bench (cmloop) breaks the common-mode loop at an internal node of the
      schematic that the layout has no port for, so it cannot run on the extracted netlist: the
      CM loop's stability after layout is not measured.
    fix: >-
      Give the generator and the layout a shared port at the loop's break (LVS still matches with
      pins) and probe the CM loop there on the extraction, at every condition.
  - row: opamp.op_match
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: ">= 1 bool"
    brief: "-"
    why: >-
      The operating-point bench (op) reads each device by its schematic instance path; the
      flattened extraction renames every device, so the bench cannot run on it.
    fix: >-
      Map the extracted devices to their schematic names (Magic keeps the labels of the device
      instances) and run the op bench on the extraction.
  - row: opamp.saturated
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: ">= 1 bool"
    brief: "-"
    why: >-
      The same operating-point bench (op) as opamp.op_match: its device paths are the
      schematic's, which the flattened extraction renames.
    fix: >-
      As for opamp.op_match: the extracted devices under their schematic names, then the op bench
      on the extraction.
  - row: opamp.offset_mc
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: "within ±5 mV"
    brief: "-"
    why: >-
      Monte Carlo is not re-run on the extraction (signoff/stage.py drops Monte Carlo
      conditions), so the offset over mismatch after layout is not measured.
    fix: >-
      Run the mc bench's fixed-seed loop on the extracted netlist: the kit's mismatch parameters
      stay on the extracted devices' models.
  - row: opamp.cmrr_mc
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: ">= 60 dB"
    brief: "-"
    why: >-
      Monte Carlo is not re-run on the extraction, so CMRR over mismatch after layout is not
      measured.
    fix: >-
      The mc bench's fixed-seed loop on the extracted netlist (as for opamp.offset_mc).
  - row: opamp.vocm_mc
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: "within ±30 mV"
    brief: "-"
    why: >-
      Monte Carlo is not re-run on the extraction, so the output common mode over mismatch after
      layout is not measured.
    fix: >-
      The mc bench's fixed-seed loop on the extracted netlist (as for opamp.offset_mc).
  # ---------------- the whole chain over Monte Carlo ----------------
  - row: top.inl_mc
    stage: sch
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: "within ±0.5 LSB"
    brief: "within 0.5 LSB over 40 fixed-seed MC runs"
    why: >-
      The chain (bandgap, bias, reference drivers, ladder and buffer together) has no Monte Carlo
      bench: its code sweep is a 256-code transient staircase of the chain, about 45 s a run at
      tt, and no fixed-seed loop has been written around it.
    fix: >-
      A codesweep_mc bench for the top: the staircase inside one fixed-seed mc_source loop (one
      library load), worst INL per seed over 40 seeds of mismatch and process.
  - row: top.dnl_mc
    stage: sch
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: "within ±0.5 LSB"
    brief: "within 0.5 LSB over 40 fixed-seed MC runs"
    why: >-
      As top.inl_mc: the chain has no Monte Carlo bench yet.
    fix: >-
      The same codesweep_mc bench as top.inl_mc, worst DNL per seed.
