# The specification's figures in its own words, and the spec-table rows that carry each.
# tests/test_specification.py finds every phrase word for word in tests/fixtures/specification.md
# (a copy of the specification), reads the figure out of the phrase itself and holds each row's
# limit to it:
#   kind min | max | abs_max   the row's limit is {kind: figure}
#   kind centre                a figure named without a bound ("near 1.2 V", "at 240 uA"): the
#                              row's limit is a window around it, the one docs/limits.md set,
#                              with the figure in its middle
#   kind zero                  "zero errors": the row's limit is {max: 0}
#   kind confirmed             a check that must confirm: the row's limit is {min: 1}, unit bool
# Rows of the next release carry the same figures (the invariants hold for every generated
# instance); designer rows that borrow a specified figure (the bias-fed op-amp) are held too.
phrases:
  - phrase: "DC gain at least 80 dB"
    kind: min
    figure: 80
    unit: dB
    rows: [opamp.dc_gain, opamp33.dc_gain, bias.opamp_dc_gain]
  - phrase: "unity-gain bandwidth at least 50 MHz into 2 pF"
    kind: min
    figure: 50
    unit: MHz
    rows: [opamp.ugb, opamp33.ugb, bias.opamp_ugb]
  - phrase: "phase margin at least 60 degrees"
    kind: min
    figure: 60
    unit: deg
    rows: [opamp.phase_margin, opamp33.phase_margin, bias.opamp_pm]
  - phrase: "differential output swing at least 2 Vpp at 1.8 V"
    kind: min
    figure: 2
    unit: Vpp
    rows: [opamp.swing, opamp33.swing]
  - phrase: "op-amp power no more than 1.8 mW including CMFB"
    kind: max
    figure: 1.8
    unit: mW
    rows: [opamp.power, opamp33.power, bias.opamp_power]
  - phrase: "op-amp input-referred noise no more than 15 nV/rtHz at 1 MHz"
    kind: max
    figure: 15
    unit: nV/rtHz
    rows: [opamp.noise_1mhz, opamp33.noise_1mhz]
  - phrase: "DAC output noise integrated over 1 kHz to 10 MHz no more than 200 uVrms"
    kind: max
    figure: 200
    unit: uVrms
    rows: [dac.noise, top.noise, top.noise_fs, dac10.noise, opamp33.dac_noise]
  - phrase: "INL and DNL within 0.5 LSB"
    kind: abs_max
    figure: 0.5
    unit: LSB
    rows: [dac.inl, dac.dnl, dac.inl_mc, dac.dnl_mc, top.inl, top.dnl, top.inl_mc, top.dnl_mc,
           dac10.inl, dac10.dnl, dac10.inl_mc, dac10.dnl_mc, opamp33.dac_inl, opamp33.dac_dnl]
  - phrase: "a full-scale step settles to 0.5 LSB within 200 ns"
    kind: max
    figure: 200
    unit: ns
    rows: [dac.settling, top.settling, dac10.settling, opamp33.dac_settling]
  - phrase: "output near 1.2 V"
    kind: centre
    figure: 1.2
    unit: V
    rows: [bandgap.vref, bandgap_trim.vref]
  - phrase: "drifting no more than 50 ppm/C from -40 to 125 C"
    kind: max
    figure: 50
    unit: ppm/C
    rows: [bandgap.drift, bandgap.drift_mc, bandgap_trim.drift]
  - phrase: "the whole subsystem within 0.15 mm2"
    kind: max
    figure: 0.15
    unit: mm2
    rows: [top.area, dac10.area, opamp33.area]
  - phrase: "holding the output common mode at 0.9 V"
    kind: centre
    figure: 0.9
    unit: V
    rows: [opamp.vocm]
  - phrase: "biased at 120 uA"
    kind: centre
    figure: 120
    unit: uA
    rows: [opamp.i_stage1]
  - phrase: "a pair of common-source stages at 240 uA"
    kind: centre
    figure: 240
    unit: uA
    rows: [opamp.i_stage2]
  - phrase: "each layout has zero errors on the kit's full DRC deck"
    kind: zero
    figure: 0
    unit: errors
    rows: [opamp.drc_magic, opamp.drc_klayout, dac.drc_magic, dac.drc_klayout, bandgap.drc_magic,
           bandgap.drc_klayout, bias.drc_magic, bias.drc_klayout, top.drc_magic, top.drc_klayout,
           dac10.drc_magic, dac10.drc_klayout, bandgap_trim.drc_magic, bandgap_trim.drc_klayout,
           opamp33.drc_magic, opamp33.drc_klayout]
  - phrase: "matches its schematic in LVS with pins and device sizes (no property errors"
    kind: zero
    figure: 0
    unit: errors
    rows: [opamp.lvs, dac.lvs, bandgap.lvs, bias.lvs, top.lvs, dac10.lvs, bandgap_trim.lvs, opamp33.lvs]
  - phrase: "a layout check confirms each ring and the shield over the ladder outputs"
    kind: confirmed
    figure: 1
    unit: bool
    rows: [opamp.ring, dac.ring, dac.shield, opamp33.ring]

# Conditions the specification names, held to the code.
conditions:
  temperatures: {phrase: "from -40 to 125 C", figures: [-40, 125]}
  monte_carlo_seeds: {phrase: "holding across 40 fixed-seed Monte Carlo runs", figure: 40,
                      rows: [dac.inl_mc, dac.dnl_mc, top.inl_mc, top.dnl_mc, dac10.inl_mc, dac10.dnl_mc]}
  ci_corners: {phrase: "at typical and at least two extreme corners", figure: 2}
  ci_monte_carlo: {phrase: "plus a short fixed-seed Monte Carlo where matching matters"}
  load: {phrase: "a load (2 pF per output)", figure: 2}
  resolution: {phrase: "a resolution (8 bits first)", figure: 8}
  supply: {phrase: "at least 2 Vpp at 1.8 V", figure: 1.8}
