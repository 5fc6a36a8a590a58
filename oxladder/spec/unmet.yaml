# oxladder unmet list: every (spec row, stage, condition) the design does not meet yet, and every
# row of the specification that is not built yet.
#
# entries: one per row and stage; `conditions` are condition names or shell-style patterns
# (`*_1v62`; `*` also covers a row whose bench did not run at all) and must cover only
# conditions that are not met.  `last` is the record of the run that last measured the row (its
# value, or null when nothing has measured it; the condition of that value; the date and form
# of that run): a record, never shown as a figure of a later run.  `limit` and `specified` are
# the spec table's own words (oxladder/spec/spec.yaml); the loader refuses any other.  An entry
# may add `analysis` and `attempts` (date, what was tried, the figure it gave); with the analysis
# and three attempts it is out of reach, the only kind of row a release may carry.
#
# not_built: groups of spec rows whose block or bench does not exist yet (a `block` of the next
# release, or named `rows` of a built block): what the part is, why it is not built and what
# building it takes.  Every stage of each row is covered; a run that simulates one of them fails
# until the group gives way to entries for what it does not meet.
#
# Every run is held to this list (oxladder/unmet.py): a row that fails, errors or is missing
# and is not listed fails the run; a listed row that the run measured and passed fails it too
# (take the entry off).  `make test` judges the short-form conditions it runs, `make` the full
# form.  No release is cut while the list holds a row that is not out of reach (`make release`).
entries:
  # ---------------- op-amp after extraction ----------------
  - row: opamp.cmfb_pm
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: ">= 60 deg"
    specified: "-"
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
    specified: "-"
    why: >-
      The operating-point bench (op) reads each device by its schematic instance path; the
      flattened extraction renames every device, so the bench cannot run on it.
    fix: >-
      Map the extracted devices back to their schematic instances (by the layout writer's
      placement of each device) and run the op bench on the extraction.
  - row: opamp.saturated
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: ">= 1 bool"
    specified: "-"
    why: >-
      The same operating-point bench (op) as opamp.op_match: its device paths are the
      schematic's, which the flattened extraction renames.
    fix: >-
      As for opamp.op_match: the extracted devices under their schematic names, then the op bench
      on the extraction.
  - row: opamp.i_stage1
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: "108..132 uA"
    specified: "first stage biased at 120 uA"
    why: >-
      The stage currents are read by the operating-point bench (op) from the schematic's device
      paths, which the flattened extraction renames: the bench cannot run on it.
    fix: >-
      As for opamp.op_match: the extracted devices under their schematic names (or the tail's
      current read at a port the layout shares), then the op bench on the extraction.
  - row: opamp.i_stage2
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: "216..264 uA"
    specified: "second stage at 240 uA (each side)"
    why: >-
      As opamp.i_stage1: the op bench reads the stage-2 drivers by their schematic paths, which
      the flattened extraction renames.
    fix: >-
      As for opamp.op_match: the extracted devices under their schematic names, then the op bench
      on the extraction.
  - row: opamp.offset_mc
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: short}
    limit: "within ±5 mV"
    specified: "-"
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
    specified: "-"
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
    specified: "-"
    why: >-
      Monte Carlo is not re-run on the extraction, so the output common mode over mismatch after
      layout is not measured.
    fix: >-
      The mc bench's fixed-seed loop on the extracted netlist (as for opamp.offset_mc).
  # ---------------- the bandgap's start-up, at the first milestone's criterion ----------------
  - row: bandgap.startup
    stage: sch
    conditions: ["*"]
    last: {value: 0, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: ">= 1 bool"
    specified: "-"
    why: >-
      The first milestone set the criterion (docs/limits.md, bandgap.startup): with VDD ramped from
      0 in 10 us, Vref within 1 % of its DC value after 20 us.  Restored in the bench, it fails at
      all 45 full-form conditions: at 20 us Vref is 77-98 % below its DC value (0.02-0.27 V, worst
      sf_m40C_1v62) and enters the band for good only at 134-154 us; the 1 us ramp and the held
      zero state fail alike (126-146 us), the 1 ms ramp passes.  The output filter (RF + R3) CF,
      about 27.5 us, on top of the core's own start-up, is the slow part.
    fix: >-
      Derive in bandgap/hand.py a start-up that reaches 1 % in 20 us: a smaller output filter time
      constant (or a filter bypass held during start-up), and a start-up leg that injects more
      current into the core until it conducts; then the start-up bench at every condition.
  - row: bandgap.startup
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: ">= 1 bool"
    specified: "-"
    why: >-
      The schematic fails the restored start-up criterion at every condition (the entry above),
      so the extraction, which adds wiring capacitance, is not expected to pass; the restored
      bench has not been run on the extraction yet.
    fix: >-
      The schematic fix first, then the start-up bench on the extraction at every full-form
      condition.
  # ---------------- op-amp at schematic level, full form ----------------
  - row: opamp.psrr_vdd_dc
    stage: sch
    conditions: [ff_m40C_1v62, sf_27C_1v62, sf_m40C_1v62, ss_m40C_1v62, tt_m40C_1v62]
    last: {value: 40.97, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: ">= 60 dB"
    specified: "-"
    why: >-
      At 1.62 V and -40 C (sf also at 27 C) the stage-1 PMOS loads lose their VDS margin over
      Vdsat (hand.py M4_MARGIN), so their gds times the part of a vdd step that their gate bias
      (vbpc + VSG) does not follow reaches the outputs.
    fix: >-
      Bias the NMOS cascode from a replica leg on a resistor and run the stage-1 loads and CMFB
      diodes at L 0.5, derived in hand.py first (a revision with these read 61.5 dB at
      sf_m40C_1v62 on the schematic); its CMFB margin after extraction must hold as well.
  - row: opamp.psrr_vss_dc
    stage: sch
    conditions: [sf_m40C_1v62]
    last: {value: 52.79, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: ">= 60 dB"
    specified: "-"
    why: >-
      At sf -40 C 1.62 V the CMFB pair mc1/mc2 leaves saturation (opamp.saturated there), so the
      common-mode loop gain that holds the outputs against a vss step falls.
    fix: >-
      Give the CMFB pair VDS margin at the cold low-supply corner (the same revision as for
      PSRR(vdd); it read 60.8 dB at its worst full-form condition on the schematic).
  - row: opamp.saturated
    stage: sch
    conditions: ["*"]
    last: {value: 0, at: "tt_27C_1v8", date: 2026-12-17, form: full}
    limit: ">= 1 bool"
    specified: "-"
    why: >-
      With the check docs/limits.md set restored (every device but the diode-connected ones at
      VDS >= Vdsat + 50 mV), the vbpc sink's lower unit mbn3, which the design runs in triode, fails
      at all 45 full-form conditions (VDS 0.030-0.044 V against Vdsat 0.085-0.140 V); besides, the
      NMOS cascodes m2a/m2b at ss 125 C 1.8 and 1.98 V (VDS 0.165-0.175 V against Vdsat 0.135 V) and
      the CMFB pair mc1/mc2 at sf -40 C 1.62 V (VDS 0.100-0.106 V against 0.057-0.058 V).
    fix: >-
      Derive in hand.py a vbpc sink whose devices are all saturated (a cascoded sink from its own
      bias leg, or a long single device sized for its output resistance), a cascode bias vbnc that
      follows the process (a replica of the cascode leg) so m2 keeps its margin at slow hot corners,
      and more VDS for the CMFB pair at the cold low-supply corner.
  - row: opamp.op_match
    stage: sch
    conditions: [ff_*, fs_*, sf_125C_1v98, sf_m40C_1v8, sf_m40C_1v98, ss_125C_1v8, ss_125C_1v98,
                 ss_27C_1v8, ss_27C_1v98, ss_m40C_1v62, ss_m40C_1v8, ss_m40C_1v98, tt_*]
    last: {value: 0, at: "tt_27C_1v8", date: 2026-12-17, form: full}
    limit: ">= 1 bool"
    specified: "-"
    why: >-
      With the +-25 % drain-current margin docs/limits.md set held on every device (the three 2 uA
      anti-latch devices had been given +-50 %), msp, msd and msna/msnb carry 2.55-2.68 uA against
      the table's 2 uA (1.5-2.5 uA allowed) at 37 of the 45 full-form conditions (2.55 uA at tt 27 C
      1.8 V); only sf and ss at their low-current conditions stay inside.
    fix: >-
      Derive the anti-latch leg's current in hand.py from its mirror (the CMFB half that steers it
      and the mirror's VDS error), or size the leg so that its current is set by one exact ratio;
      then the op bench again at every condition.
  - row: opamp.swing
    stage: sch
    conditions: ["*_125C_1v62"]
    last: {value: 1.925, at: "ss_125C_1v62", date: 2026-12-17, form: full}
    limit: ">= 2 Vpp"
    specified: ">= 2 Vpp differential at 1.8 V"
    why: >-
      With the swing measured as docs/limits.md defines it (the symmetric output range over which
      the incremental open-loop gain stays within 6 dB of A(0)), every MOS corner at 125 C and
      1.62 V falls short: 1.925 (ss), 1.935 (sf), 1.952 (tt), 1.965 (fs), 1.967 Vpp (ff).  At 125 C
      A(0) is already 87-92 dB and the output devices' VDS margin at 1.62 V is what is left of
      the supply after the stage-2 load and driver Vdsat at the hot corner.
    fix: >-
      Derive in hand.py the output stage's headroom at 125 C 1.62 V: a lower Vdsat for the
      stage-2 driver and load (wider devices at the same current, within the UGB and p2 budget),
      or the CMFB reference and the load's bias placed for the symmetric range; then the swing
      bench at every condition.
  - row: opamp.swing
    stage: pex
    conditions: ["*_125C_1v62"]
    last: {value: 1.87, at: "ss_125C_1v62", date: 2026-12-17, form: full}
    limit: ">= 2 Vpp"
    specified: ">= 2 Vpp differential at 1.8 V"
    why: >-
      As on the schematic, and 0.05-0.06 Vpp less after extraction: 1.870 (ss), 1.878 (sf), 1.895
      (tt), 1.908 (fs), 1.911 Vpp (ff) at 125 C 1.62 V (ss and tt at 125 C 1.8 V: 2.358 and 2.386
      Vpp, inside).
    fix: >-
      The schematic fix (opamp.swing at stage sch), then the extracted swing bench at every
      condition.
  # ---------------- the whole chain at schematic level, full form ----------------
  - row: top.inl
    stage: sch
    conditions: [ff_27C_1v62, ff_m40C_1v62, fs_m40C_1v62, sf_125C_1v62, sf_27C_1v62, sf_m40C_1v62,
                 ss_27C_1v62, ss_m40C_1v62, tt_27C_1v62, tt_m40C_1v62]
    last: {value: 16.99, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: "within ±0.5 LSB"
    specified: "within 0.5 LSB"
    why: >-
      At 1.62 V the refp reference driver (a PMOS pass device from vdd to 1.40 V, 0.22 V of
      headroom) leaves regulation: refp moves 10-290 mV over the codes (codesweep refp_var_mv)
      against 1 mV at tt 1.8 V, so the ladder's reference follows the code it drives.
    fix: >-
      Headroom for the refp driver at 1.62 V, derived in top/hand.py: ladder references nearer
      mid-supply with the buffer's gain making up the swing, or a pass device and loop sized for
      the cold low-supply corner; then the chain's full form again.
  - row: top.dnl
    stage: sch
    conditions: [ff_27C_1v62, ff_m40C_1v62, fs_m40C_1v62, sf_27C_1v62, sf_m40C_1v62, ss_27C_1v62,
                 ss_m40C_1v62, tt_27C_1v62, tt_m40C_1v62]
    last: {value: 11.02, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: "within ±0.5 LSB"
    specified: "within 0.5 LSB"
    why: >-
      As top.inl: the refp driver out of regulation at 1.62 V makes each code's step depend on
      the ladder's load on refp.
    fix: >-
      As top.inl: headroom for the refp driver at 1.62 V.
  - row: top.monotonic
    stage: sch
    conditions: [ff_27C_1v62, ff_m40C_1v62, sf_27C_1v62, sf_m40C_1v62, ss_m40C_1v62, tt_27C_1v62,
                 tt_m40C_1v62]
    last: {value: 0, at: "ff_27C_1v62", date: 2026-12-17, form: full}
    limit: ">= 1 bool"
    specified: "-"
    why: >-
      As top.inl: with refp out of regulation at 1.62 V the major carries step backwards.
    fix: >-
      As top.inl: headroom for the refp driver at 1.62 V.
  - row: top.settling
    stage: sch
    conditions: [ff_m40C_1v62, sf_27C_1v62, sf_m40C_1v62, ss_m40C_1v62, tt_m40C_1v62]
    last: {value: null, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: "<= 200 ns"
    specified: "full-scale step settles to 0.5 LSB within 200 ns"
    why: >-
      At the cold 1.62 V conditions the step deck gives no finite settling time: the output never
      stays within 0.5 LSB of its final value, with refp out of regulation (the output common mode
      is 91-105 mV off).
    fix: >-
      As top.inl: headroom for the refp driver at 1.62 V, then the step deck again.
  - row: top.settling_carry
    stage: sch
    conditions: [ff_m40C_1v62, sf_27C_1v62, sf_m40C_1v62, ss_m40C_1v62, tt_m40C_1v62]
    last: {value: null, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: "<= 200 ns"
    specified: "-"
    why: >-
      As top.settling: no finite major-carry settling time at the cold 1.62 V conditions.
    fix: >-
      As top.inl: headroom for the refp driver at 1.62 V.
  - row: top.noise
    stage: sch
    conditions: [ff_m40C_1v62, sf_27C_1v62, sf_m40C_1v62, ss_m40C_1v62, tt_m40C_1v62]
    last: {value: null, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: "<= 200 uVrms"
    specified: "<= 200 uVrms, 1 kHz-10 MHz"
    why: >-
      At the cold 1.62 V conditions the noise deck's integrated noise is not a finite number: its
      operating point has refp at 1.57-1.58 V instead of 1.40 V (the driver out of regulation).
    fix: >-
      As top.inl: headroom for the refp driver at 1.62 V.
  - row: top.noise_fs
    stage: sch
    conditions: [ff_m40C_1v62, sf_27C_1v62, sf_m40C_1v62, ss_m40C_1v62, tt_m40C_1v62]
    last: {value: null, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: "<= 200 uVrms"
    specified: "<= 200 uVrms, 1 kHz-10 MHz"
    why: >-
      As top.noise, at full scale: no finite integrated noise at the cold 1.62 V conditions.
    fix: >-
      As top.inl: headroom for the refp driver at 1.62 V.
  # ---------------- after extraction: what `make` expects and the flow does not re-run ----------------
  - row: top.inl
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: "within ±0.5 LSB"
    specified: "within 0.5 LSB"
    why: >-
      The chain's extraction (R+C, sub-ohm wiring shorted) is re-run in the step bench only, at
      tt, ss_125C_1v62 and ff_m40C_1v98 (blocks/top/signoff.py): its code sweep was never
      simulated on the extraction.
    fix: >-
      Re-run the codesweep bench on the reduced extraction at every condition; .noise has no KLU
      in ngspice 45, so the noise decks need the sparse solver on a netlist reduced further (a
      test showing the figures unchanged).
  - row: top.dnl
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: "within ±0.5 LSB"
    specified: "within 0.5 LSB"
    why: >-
      The chain's extraction (R+C, sub-ohm wiring shorted) is re-run in the step bench only, at
      tt, ss_125C_1v62 and ff_m40C_1v98 (blocks/top/signoff.py): its code sweep was never
      simulated on the extraction.
    fix: >-
      Re-run the codesweep bench on the reduced extraction at every condition; .noise has no KLU
      in ngspice 45, so the noise decks need the sparse solver on a netlist reduced further (a
      test showing the figures unchanged).
  - row: top.monotonic
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: ">= 1 bool"
    specified: "-"
    why: >-
      The chain's extraction (R+C, sub-ohm wiring shorted) is re-run in the step bench only, at
      tt, ss_125C_1v62 and ff_m40C_1v98 (blocks/top/signoff.py): its code sweep was never
      simulated on the extraction.
    fix: >-
      Re-run the codesweep bench on the reduced extraction at every condition; .noise has no KLU
      in ngspice 45, so the noise decks need the sparse solver on a netlist reduced further (a
      test showing the figures unchanged).
  - row: top.noise
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: "<= 200 uVrms"
    specified: "<= 200 uVrms, 1 kHz-10 MHz"
    why: >-
      The chain's extraction (R+C, sub-ohm wiring shorted) is re-run in the step bench only, at
      tt, ss_125C_1v62 and ff_m40C_1v98 (blocks/top/signoff.py): its mid-scale noise was never
      simulated on the extraction.
    fix: >-
      Re-run the noise bench on the reduced extraction at every condition; .noise has no KLU in
      ngspice 45, so the noise decks need the sparse solver on a netlist reduced further (a test
      showing the figures unchanged).
  - row: top.noise_fs
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: "<= 200 uVrms"
    specified: "<= 200 uVrms, 1 kHz-10 MHz"
    why: >-
      The chain's extraction (R+C, sub-ohm wiring shorted) is re-run in the step bench only, at
      tt, ss_125C_1v62 and ff_m40C_1v98 (blocks/top/signoff.py): its full-scale noise was never
      simulated on the extraction.
    fix: >-
      Re-run the noise_fs bench on the reduced extraction at every condition; .noise has no KLU in
      ngspice 45, so the noise decks need the sparse solver on a netlist reduced further (a test
      showing the figures unchanged).
  - row: top.settling
    stage: pex
    conditions: [tt_m40C_1v62, tt_m40C_1v8, tt_m40C_1v98, tt_27C_1v62, tt_27C_1v98, tt_125C_1v62,
                 tt_125C_1v8, tt_125C_1v98, ss_m40C_1v62, ss_m40C_1v8, ss_m40C_1v98, ss_27C_1v62,
                 ss_27C_1v8, ss_27C_1v98, ss_125C_1v8, ss_125C_1v98, ff_m40C_1v62, ff_m40C_1v8,
                 ff_27C_1v62, ff_27C_1v8, ff_27C_1v98, ff_125C_1v62, ff_125C_1v8, ff_125C_1v98,
                 sf_m40C_1v62, sf_m40C_1v8, sf_m40C_1v98, sf_27C_1v62, sf_27C_1v8, sf_27C_1v98,
                 sf_125C_1v62, sf_125C_1v8, sf_125C_1v98, fs_m40C_1v62, fs_m40C_1v8, fs_m40C_1v98,
                 fs_27C_1v62, fs_27C_1v8, fs_27C_1v98, fs_125C_1v62, fs_125C_1v8, fs_125C_1v98]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: "<= 200 ns"
    specified: "full-scale step settles to 0.5 LSB within 200 ns"
    why: >-
      The chain's extracted step is re-run at tt, ss_125C_1v62 and ff_m40C_1v98 only (7-15 CPU-
      minutes a condition); the other 42 full-form conditions were never simulated on the
      extraction.
    fix: >-
      Re-run the step on the reduced extraction at every full-form condition once its cost allows
      (a further-reduced netlist shown equal on the three conditions run today).
  - row: top.settling_carry
    stage: pex
    conditions: [tt_m40C_1v62, tt_m40C_1v8, tt_m40C_1v98, tt_27C_1v62, tt_27C_1v98, tt_125C_1v62,
                 tt_125C_1v8, tt_125C_1v98, ss_m40C_1v62, ss_m40C_1v8, ss_m40C_1v98, ss_27C_1v62,
                 ss_27C_1v8, ss_27C_1v98, ss_125C_1v8, ss_125C_1v98, ff_m40C_1v62, ff_m40C_1v8,
                 ff_27C_1v62, ff_27C_1v8, ff_27C_1v98, ff_125C_1v62, ff_125C_1v8, ff_125C_1v98,
                 sf_m40C_1v62, sf_m40C_1v8, sf_m40C_1v98, sf_27C_1v62, sf_27C_1v8, sf_27C_1v98,
                 sf_125C_1v62, sf_125C_1v8, sf_125C_1v98, fs_m40C_1v62, fs_m40C_1v8, fs_m40C_1v98,
                 fs_27C_1v62, fs_27C_1v8, fs_27C_1v98, fs_125C_1v62, fs_125C_1v8, fs_125C_1v98]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: "<= 200 ns"
    specified: "-"
    why: >-
      The chain's extracted step is re-run at tt, ss_125C_1v62 and ff_m40C_1v98 only (7-15 CPU-
      minutes a condition); the other 42 full-form conditions were never simulated on the
      extraction.
    fix: >-
      Re-run the step on the reduced extraction at every full-form condition once its cost allows
      (a further-reduced netlist shown equal on the three conditions run today).
  - row: dac.inl_mc
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: "within ±0.5 LSB"
    specified: "within 0.5 LSB over 40 fixed-seed MC runs"
    why: >-
      Monte Carlo is not re-run on the extraction (signoff/stage.py drops Monte Carlo conditions),
      so the ladder's INL over mismatch after layout is not measured.
    fix: >-
      Run the block's fixed-seed Monte Carlo loop on its extracted netlist (the kit's mismatch
      parameters stay on the extracted devices' models), 40 seeds in `make`.
  - row: dac.dnl_mc
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: "within ±0.5 LSB"
    specified: "within 0.5 LSB over 40 fixed-seed MC runs"
    why: >-
      Monte Carlo is not re-run on the extraction (signoff/stage.py drops Monte Carlo conditions),
      so the ladder's DNL over mismatch after layout is not measured.
    fix: >-
      Run the block's fixed-seed Monte Carlo loop on its extracted netlist (the kit's mismatch
      parameters stay on the extracted devices' models), 40 seeds in `make`.
  - row: bandgap.drift_mc
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: "<= 50 ppm/C"
    specified: "-"
    why: >-
      Monte Carlo is not re-run on the extraction (signoff/stage.py drops Monte Carlo conditions),
      so the reference's drift over mismatch after layout is not measured.
    fix: >-
      Run the block's fixed-seed Monte Carlo loop on its extracted netlist (the kit's mismatch
      parameters stay on the extracted devices' models), 40 seeds in `make`.
  - row: bias.iref_error_mc
    stage: pex
    conditions: ["*"]
    last: {value: null, at: "", date: 2026-12-17, form: full}
    limit: "within ±20 %"
    specified: "-"
    why: >-
      Monte Carlo is not re-run on the extraction (signoff/stage.py drops Monte Carlo conditions),
      so the delivered bias current over mismatch after layout is not measured.
    fix: >-
      Run the block's fixed-seed Monte Carlo loop on its extracted netlist (the kit's mismatch
      parameters stay on the extracted devices' models), 40 seeds in `make`.
  # ---------------- the ladder after extraction ----------------
  - row: dac.inl
    stage: pex
    conditions: [ff_m40C_1v98]
    last: {value: null, at: "ff_m40C_1v98", date: 2026-12-17, form: full}
    limit: "within ±0.5 LSB"
    specified: "within 0.5 LSB"
    why: >-
      The extracted ladder's code sweep (9.2 k R, 6.9 k C, ngspice's sparse solver) does not
      finish at ff -40 C 1.98 V: it hit the 1350 s hang guard (a tool fault, no figure), where tt
      and ss_125C_1v62 end in 228 and 231 s (INL 0.229 and 0.232 LSB).
    fix: >-
      Find the node that needs stepping at ff (a weakly tied node of the extraction, or a switch
      gate between codes) and fix its cause, or measure the transfer another way shown equal on
      the schematic (a transient staircase with settling proven per code).
  - row: dac.dnl
    stage: pex
    conditions: [ff_m40C_1v98]
    last: {value: null, at: "ff_m40C_1v98", date: 2026-12-17, form: full}
    limit: "within ±0.5 LSB"
    specified: "within 0.5 LSB"
    why: >-
      As dac.inl: the extracted code sweep at ff -40 C 1.98 V hits the hang guard and gives no
      figure (tt and ss_125C_1v62: DNL 0.122 and 0.166 LSB).
    fix: >-
      As dac.inl: an extracted code sweep that converges at ff.
  - row: dac.monotonic
    stage: pex
    conditions: [ff_m40C_1v98]
    last: {value: null, at: "ff_m40C_1v98", date: 2026-12-17, form: full}
    limit: ">= 1 bool"
    specified: "-"
    why: >-
      As dac.inl: no extracted code sweep at ff -40 C 1.98 V, so monotonicity is not shown there.
    fix: >-
      As dac.inl: an extracted code sweep that converges at ff.
  # ---------------- the op-amp after extraction, full form ----------------
  - row: opamp.psrr_vdd_dc
    stage: pex
    conditions: [ff_m40C_1v62, sf_27C_1v62, sf_m40C_1v62, ss_m40C_1v62, tt_m40C_1v62]
    last: {value: 37.9, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: ">= 60 dB"
    specified: "-"
    why: >-
      The schematic's PSRR(vdd) failure at the cold 1.62 V conditions (the stage-1 PMOS loads
      without VDS margin); the extraction moves PSRR(vdd) by -3 to +3 dB (3.1 dB worse at
      sf_m40C_1v62).
    fix: >-
      The schematic fix (opamp.psrr_vdd_dc at stage sch), then the extracted full form again.
  - row: opamp.psrr_vss_dc
    stage: pex
    conditions: [ff_m40C_1v62, fs_m40C_1v62, sf_27C_1v62, sf_m40C_1v62, ss_27C_1v62, ss_m40C_1v62,
                 tt_m40C_1v62]
    last: {value: 48.6, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: ">= 60 dB"
    specified: "-"
    why: >-
      On the extraction the pair tail's vss return shares the m5 row's bus (docs/signoff.md):
      PSRR(vss) is 4 to 35 dB lower than on the schematic (median 11 dB over the 45 conditions),
      and with the schematic's own loss at the cold 1.62 V conditions (the CMFB pair near the edge
      of saturation) seven conditions fall under 60 dB.
    fix: >-
      A vss return of its own for the pair tail (and the CMFB tail), joined at the port, and the
      schematic fix for the CMFB pair's VDS margin; then the extracted full form again.
  - row: opamp.cmrr_dc
    stage: pex
    conditions: [ff_m40C_1v62, sf_m40C_1v62, sf_m40C_1v8]
    last: {value: 65.95, at: "sf_m40C_1v62", date: 2026-12-17, form: full}
    limit: ">= 70 dB"
    specified: "-"
    why: >-
      The extraction's two halves differ in wiring resistance and capacitance, so a common-mode
      input reaches the differential output; at -40 C with sf or ff devices the common-mode loop
      that holds the outputs has the least margin and the converted part grows (the schematic,
      symmetric, reads a numerical floor).
    fix: >-
      Route the two halves as mirror images (checked net by net on the extraction), and give the
      CMFB pair VDS margin at the cold corners as for opamp.saturated.

not_built:
  - rows: [top.inl_mc, top.dnl_mc]
    what: the whole chain's Monte Carlo bench (the specification, "Invariants", DAC)
    why: >-
      The chain (bandgap, bias, reference drivers, ladder and buffer together) has no Monte Carlo
      bench: its code sweep is a 256-code transient staircase of the chain, about 45 s a run at
      tt, and no fixed-seed loop has been written around it.
    takes: >-
      A codesweep_mc bench for the top: the staircase inside one fixed-seed mc_source loop (one
      library load), worst INL and DNL per seed over 40 seeds of mismatch and process (8 in the
      short form), in the full form and in `make test`.
  - block: dac10
    what: the segmented string-plus-R-2R 10-bit option (the specification, "Next release")
    why: >-
      No generator, hand analysis, bench or layout exists for it (oxladder/blocks has no dac10
      package); the resolution input only lengthens the 8-bit R-2R ladder, which is not
      segmented.
    takes: >-
      A generator for a resistor string on the upper bits feeding an R-2R ladder on the lower ones
      in res_high_po, with dummies and common-centroid units; its hand analysis (segment split
      against INL, DNL and area, derived first); the code-sweep, 40-seed Monte Carlo, step and
      noise benches at 10 bits behind the op-amp buffer; a Magic layout with DRC and LVS clean;
      and the whole subsystem's area with it.
  - block: bandgap_trim
    what: the trimmed bandgap (the specification, "Next release")
    why: >-
      The bandgap has no trim network, trim code input or trim bench (oxladder/blocks has no
      bandgap_trim package); its Vref spread is only measured untrimmed.
    takes: >-
      A trim network on the Banba core's output resistor (switched taps of res_high_po, codes held
      by the bench), its hand analysis (range against the untrimmed Monte Carlo spread, step
      against the trimmed error), a trim bench (Vref at every code: range and step), a Monte Carlo
      bench that trims each sample to 1.2 V at 27 C and measures it again, the temperature sweep
      of the trimmed reference, and a layout with DRC and LVS clean.
  - block: opamp33
    what: the 3.3 V output variant on pfet_g5v0d10v5 and nfet_g5v0d10v5 (the specification, "Next release")
    why: >-
      No op-amp generator on the 5 V devices exists (oxladder/blocks has no opamp33 package),
      there are no gm/ID tables of pfet_g5v0d10v5 and nfet_g5v0d10v5, and no condition runs at a
      3.3 V supply.
    takes: >-
      gm/ID tables of the two 5 V devices; a generator and hand analysis of the op-amp on them
      at 3.3 V (output common mode at half the supply); its benches at 3.0, 3.3 and 3.6 V over
      the five MOS corners and Monte Carlo; the chain with it as the output buffer (INL, DNL,
      settling, noise); a layout with guard ring, DRC and LVS clean; and the subsystem's area.
