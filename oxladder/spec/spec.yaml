# oxladder specification table: every row of the specification, plus the rows a designer adds.
#
# Columns:
#   id          unique row name (block.parameter)
#   block       opamp | dac | bandgap | bias | top; the next release's: dac10 | bandgap_trim | opamp33
#   bench       bench (deck) that measures it;  measure: the RESULT name it prints
#   unit        unit of value, limit and specified figure
#   specified   the specification's own figure, as words and as a bound (null for designer rows);
#               a window the specification names only in words ("near 1.2 V") is the one
#               docs/limits.md set
#   limit       the bound in force: min / max / abs_max (or a pair min+max).  It never changes: the
#               loader refuses a row whose limit is not its specified figure, and a test holds
#               every designer row's limit to docs/limits.md
#   mc          true: judged over the fixed-seed Monte Carlo set, using `stat`
#   stat        worst (every sample inside the limit) | mean_3sigma (|mean| + 3 sigma)
#   where       which conditions it is judged at: corners (every corner run) | typical | mc
#   release     first (default) | next: the specification's "Next release" (on the unmet list's
#               not-built part until built)
#
# The words of each specified figure are held to the specification's text by
# tests/test_specification.py (tests/cases/specification_phrases.yaml maps them).
rows:
  # ---------------- op-amp (the specification, "Invariants") ----------------
  - {id: opamp.dc_gain, block: opamp, bench: loopgain, measure: dc_gain_db, unit: dB,
     specified: {text: ">= 80 dB", min: 80}, limit: {min: 80}, where: corners}
  - {id: opamp.ugb, block: opamp, bench: loopgain, measure: ugb_mhz, unit: MHz,
     specified: {text: ">= 50 MHz into 2 pF", min: 50}, limit: {min: 50}, where: corners}
  - {id: opamp.phase_margin, block: opamp, bench: loopgain, measure: pm_deg, unit: deg,
     specified: {text: ">= 60 deg", min: 60}, limit: {min: 60}, where: corners}
  - {id: opamp.swing, block: opamp, bench: swing, measure: swing_vpp, unit: Vpp,
     specified: {text: ">= 2 Vpp differential at 1.8 V", min: 2.0}, limit: {min: 2.0}, where: corners}
  - {id: opamp.power, block: opamp, bench: dc, measure: power_mw, unit: mW,
     specified: {text: "<= 1.8 mW incl. CMFB", max: 1.8}, limit: {max: 1.8}, where: corners}
  - {id: opamp.noise_1mhz, block: opamp, bench: noise, measure: noise_1mhz_nv, unit: nV/rtHz,
     specified: {text: "<= 15 nV/rtHz at 1 MHz", max: 15}, limit: {max: 15}, where: corners}
  # the output common mode and the two stage currents the specification names ("The parts, in
  # build order"); each window is the one docs/limits.md set
  - {id: opamp.vocm, block: opamp, bench: dc, measure: vocm_v, unit: V,
     specified: {text: "output common mode at 0.9 V", min: 0.88, max: 0.92}, limit: {min: 0.88, max: 0.92},
     where: corners}
  - {id: opamp.i_stage1, block: opamp, bench: op, measure: i_stage1_ua, unit: uA,
     specified: {text: "first stage biased at 120 uA", min: 108, max: 132}, limit: {min: 108, max: 132},
     where: corners}
  - {id: opamp.i_stage2, block: opamp, bench: op, measure: i_stage2_ua, unit: uA,
     specified: {text: "second stage at 240 uA (each side)", min: 216, max: 264}, limit: {min: 216, max: 264},
     where: corners}
  # ---------------- op-amp (designer rows) ----------------
  - {id: opamp.gain_margin, block: opamp, bench: loopgain, measure: gm_db, unit: dB,
     specified: null, limit: {min: 10}, where: corners}
  - {id: opamp.cmfb_pm, block: opamp, bench: cmloop, measure: cm_pm_deg, unit: deg,
     specified: null, limit: {min: 60}, where: corners}
  - {id: opamp.vocm_error, block: opamp, bench: dc, measure: vocm_err_mv, unit: mV,
     specified: null, limit: {abs_max: 20}, where: corners}
  - {id: opamp.cmrr_dc, block: opamp, bench: cmrr, measure: cmrr_dc_db, unit: dB,
     specified: null, limit: {min: 70}, where: corners}
  - {id: opamp.cmrr_1mhz, block: opamp, bench: cmrr, measure: cmrr_1mhz_db, unit: dB,
     specified: null, limit: {min: 40}, where: corners}
  - {id: opamp.psrr_vdd_dc, block: opamp, bench: psrr, measure: psrr_vdd_dc_db, unit: dB,
     specified: null, limit: {min: 60}, where: corners}
  - {id: opamp.psrr_vss_dc, block: opamp, bench: psrr, measure: psrr_vss_dc_db, unit: dB,
     specified: null, limit: {min: 60}, where: corners}
  - {id: opamp.slew, block: opamp, bench: slew, measure: slew_min_vus, unit: V/us,
     specified: null, limit: {min: 20}, where: corners}
  - {id: opamp.offset, block: opamp, bench: offset, measure: vos_mv, unit: mV,
     specified: null, limit: {abs_max: 1}, where: corners}
  - {id: opamp.offset_mc, block: opamp, bench: mc, measure: vos_mv, unit: mV,
     specified: null, limit: {abs_max: 5}, where: mc, mc: true, stat: mean_3sigma}
  - {id: opamp.cmrr_mc, block: opamp, bench: mc, measure: cmrr_dc_db, unit: dB,
     specified: null, limit: {min: 60}, where: mc, mc: true, stat: worst}
  - {id: opamp.vocm_mc, block: opamp, bench: mc, measure: vocm_err_mv, unit: mV,
     specified: null, limit: {abs_max: 30}, where: mc, mc: true, stat: mean_3sigma}
  - {id: opamp.op_match, block: opamp, bench: op, measure: op_match, unit: bool,
     specified: null, limit: {min: 1}, where: corners}
  - {id: opamp.saturated, block: opamp, bench: op, measure: devices_saturated, unit: bool,
     specified: null, limit: {min: 1}, where: corners}
  # ---------------- DAC (the specification, "Invariants") ----------------
  - {id: dac.inl, block: dac, bench: codesweep, measure: inl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB", abs_max: 0.5}, limit: {abs_max: 0.5}, where: corners}
  - {id: dac.dnl, block: dac, bench: codesweep, measure: dnl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB", abs_max: 0.5}, limit: {abs_max: 0.5}, where: corners}
  - {id: dac.inl_mc, block: dac, bench: codesweep_mc, measure: inl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB over 40 fixed-seed MC runs", abs_max: 0.5}, limit: {abs_max: 0.5},
     where: mc, mc: true, stat: worst}
  - {id: dac.dnl_mc, block: dac, bench: codesweep_mc, measure: dnl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB over 40 fixed-seed MC runs", abs_max: 0.5}, limit: {abs_max: 0.5},
     where: mc, mc: true, stat: worst}
  - {id: dac.settling, block: dac, bench: step, measure: settle_fs_ns, unit: ns,
     specified: {text: "full-scale step settles to 0.5 LSB within 200 ns", max: 200}, limit: {max: 200},
     where: corners}
  - {id: dac.noise, block: dac, bench: noise, measure: noise_uvrms, unit: uVrms,
     specified: {text: "<= 200 uVrms, 1 kHz-10 MHz", max: 200}, limit: {max: 200}, where: corners}
  # ---------------- DAC (designer rows) ----------------
  - {id: dac.settling_carry, block: dac, bench: step, measure: settle_carry_ns, unit: ns,
     specified: null, limit: {max: 200}, where: corners}
  - {id: dac.monotonic, block: dac, bench: codesweep, measure: monotonic, unit: bool,
     specified: null, limit: {min: 1}, where: corners}
  # ---------------- reference (the specification, "Invariants") ----------------
  - {id: bandgap.vref, block: bandgap, bench: tempsweep, measure: vref_27c, unit: V,
     specified: {text: "near 1.2 V", min: 1.1, max: 1.3}, limit: {min: 1.1, max: 1.3}, where: corners}
  - {id: bandgap.drift, block: bandgap, bench: tempsweep, measure: drift_ppm, unit: ppm/C,
     specified: {text: "<= 50 ppm/C, -40 to 125 C", max: 50}, limit: {max: 50}, where: corners}
  # ---------------- reference and bias (designer rows) ----------------
  - {id: bandgap.startup, block: bandgap, bench: startup, measure: started, unit: bool,
     specified: null, limit: {min: 1}, where: corners}
  - {id: bandgap.drift_mc, block: bandgap, bench: tempsweep_mc, measure: drift_ppm, unit: ppm/C,
     specified: null, limit: {max: 50}, where: mc, mc: true, stat: worst}
  - {id: bias.iref_error, block: bias, bench: currents, measure: iref_err_pct, unit: "%",
     specified: null, limit: {abs_max: 20}, where: corners}
  # Designer rows added with the reference/bias design (reasons: oxladder/blocks/bandgap/hand.py,
  # oxladder/blocks/bias/hand.py):
  #  power: <= 10 % of the op-amp's 1.8 mW budget.
  #  line regulation: 20 mV/V over 1.62-1.98 V is 0.6 % of Vref, a gain error of the stimulus
  #    (not INL); PSRR: 10 mV of supply ripple must stay below 0.04 LSB (1 kHz, -30 dB) and
  #    0.13 LSB (1 MHz, -20 dB) of an 8-bit 2 Vpp ladder (LSB 7.8 mV).
  #  noise: the reference feeds the ladder ~1:1 at full scale; 100 uVrms leaves
  #    sqrt(200^2 - 100^2) = 173 uVrms of the DAC's 200 uVrms (1 kHz-10 MHz) for ladder + buffer.
  #  bias over Monte Carlo: the same 20 % as at the corners.
  - {id: bandgap.power, block: bandgap, bench: supply, measure: power_uw, unit: uW,
     specified: null, limit: {max: 180}, where: corners}
  - {id: bandgap.line_reg, block: bandgap, bench: supply, measure: line_mv_per_v, unit: mV/V,
     specified: null, limit: {abs_max: 20}, where: corners}
  - {id: bandgap.psrr_1k, block: bandgap, bench: supply, measure: psrr_1k_db, unit: dB,
     specified: null, limit: {min: 30}, where: corners}
  - {id: bandgap.psrr_1m, block: bandgap, bench: supply, measure: psrr_1m_db, unit: dB,
     specified: null, limit: {min: 20}, where: corners}
  - {id: bandgap.noise, block: bandgap, bench: supply, measure: noise_uvrms, unit: uVrms,
     specified: null, limit: {max: 100}, where: corners}
  - {id: bias.iref_error_mc, block: bias, bench: currents_mc, measure: iref_err_pct, unit: "%",
     specified: null, limit: {abs_max: 20}, where: mc, mc: true, stat: worst}
  # The op-amp run from the real bias chain (bandgap ibg -> bias mirrors -> op-amp ibias pin),
  # bench bias/opamp_biased: designer rows with the op-amp's specified limits.
  - {id: bias.opamp_dc_gain, block: bias, bench: opamp_biased, measure: op_dc_gain_db, unit: dB,
     specified: null, limit: {min: 80}, where: corners}
  - {id: bias.opamp_ugb, block: bias, bench: opamp_biased, measure: op_ugb_mhz, unit: MHz,
     specified: null, limit: {min: 50}, where: corners}
  - {id: bias.opamp_pm, block: bias, bench: opamp_biased, measure: op_pm_deg, unit: deg,
     specified: null, limit: {min: 60}, where: corners}
  - {id: bias.opamp_power, block: bias, bench: opamp_biased, measure: op_power_mw, unit: mW,
     specified: null, limit: {max: 1.8}, where: corners}
  # ---------------- layout sign-off (the specification's CI paragraph: zero DRC errors on the full deck, LVS match with
  # pins and sizes, rings and shield confirmed by a layout check); stage "layout" ----------------
  - {id: opamp.drc_magic, block: opamp, bench: layout, measure: drc_magic_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0}, where: typical}
  - {id: opamp.drc_klayout, block: opamp, bench: layout, measure: drc_klayout_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0}, where: typical}
  - {id: opamp.lvs, block: opamp, bench: layout, measure: lvs_errors, unit: errors,
     specified: {text: "LVS match incl. pins and sizes", max: 0}, limit: {max: 0}, where: typical}
  - {id: opamp.ring, block: opamp, bench: layout, measure: ring_closed, unit: bool,
     specified: {text: "guard ring confirmed by a layout check", min: 1}, limit: {min: 1}, where: typical}
  - {id: dac.drc_magic, block: dac, bench: layout, measure: drc_magic_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0}, where: typical}
  - {id: dac.drc_klayout, block: dac, bench: layout, measure: drc_klayout_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0}, where: typical}
  - {id: dac.lvs, block: dac, bench: layout, measure: lvs_errors, unit: errors,
     specified: {text: "LVS match incl. pins and sizes", max: 0}, limit: {max: 0}, where: typical}
  - {id: dac.ring, block: dac, bench: layout, measure: ring_closed, unit: bool,
     specified: {text: "guard ring confirmed by a layout check", min: 1}, limit: {min: 1}, where: typical}
  - {id: dac.shield, block: dac, bench: layout, measure: shield_ok, unit: bool,
     specified: {text: "shield over the ladder outputs confirmed", min: 1}, limit: {min: 1}, where: typical}
  - {id: bandgap.drc_magic, block: bandgap, bench: layout, measure: drc_magic_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0}, where: typical}
  - {id: bandgap.drc_klayout, block: bandgap, bench: layout, measure: drc_klayout_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0}, where: typical}
  - {id: bandgap.lvs, block: bandgap, bench: layout, measure: lvs_errors, unit: errors,
     specified: {text: "LVS match incl. pins and sizes", max: 0}, limit: {max: 0}, where: typical}
  - {id: bias.drc_magic, block: bias, bench: layout, measure: drc_magic_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0}, where: typical}
  - {id: bias.drc_klayout, block: bias, bench: layout, measure: drc_klayout_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0}, where: typical}
  - {id: bias.lvs, block: bias, bench: layout, measure: lvs_errors, unit: errors,
     specified: {text: "LVS match incl. pins and sizes", max: 0}, limit: {max: 0}, where: typical}
  - {id: top.drc_magic, block: top, bench: layout, measure: drc_magic_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0}, where: typical}
  - {id: top.drc_klayout, block: top, bench: layout, measure: drc_klayout_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0}, where: typical}
  - {id: top.lvs, block: top, bench: layout, measure: lvs_errors, unit: errors,
     specified: {text: "LVS match incl. pins and sizes", max: 0}, limit: {max: 0}, where: typical}
  # ---------------- area (the specification, "Invariants") ----------------
  - {id: top.area, block: top, bench: layout, measure: area_mm2, unit: mm2,
     specified: {text: "<= 0.15 mm2, whole subsystem", max: 0.15}, limit: {max: 0.15}, where: typical}
  # ---------------- top-level chain (bandgap, bias, reference buffer, ladder, output buffer
  # together; oxladder/blocks/top): the specification's DAC figures, held on the whole chain ----------------
  - {id: top.inl, block: top, bench: codesweep, measure: inl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB", abs_max: 0.5}, limit: {abs_max: 0.5}, where: corners}
  - {id: top.dnl, block: top, bench: codesweep, measure: dnl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB", abs_max: 0.5}, limit: {abs_max: 0.5}, where: corners}
  - {id: top.monotonic, block: top, bench: codesweep, measure: monotonic, unit: bool,
     specified: null, limit: {min: 1}, where: corners}
  # the specification's Monte Carlo figure held on the whole chain (reference, bias, ladder and buffer
  # together), 40 fixed seeds of mismatch and process, worst sample
  - {id: top.inl_mc, block: top, bench: codesweep_mc, measure: inl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB over 40 fixed-seed MC runs", abs_max: 0.5}, limit: {abs_max: 0.5},
     where: mc, mc: true, stat: worst}
  - {id: top.dnl_mc, block: top, bench: codesweep_mc, measure: dnl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB over 40 fixed-seed MC runs", abs_max: 0.5}, limit: {abs_max: 0.5},
     where: mc, mc: true, stat: worst}
  - {id: top.settling, block: top, bench: step, measure: settle_fs_ns, unit: ns,
     specified: {text: "full-scale step settles to 0.5 LSB within 200 ns", max: 200}, limit: {max: 200},
     where: corners}
  - {id: top.settling_carry, block: top, bench: step, measure: settle_carry_ns, unit: ns,
     specified: null, limit: {max: 200}, where: corners}
  - {id: top.noise, block: top, bench: noise, measure: noise_uvrms, unit: uVrms,
     specified: {text: "<= 200 uVrms, 1 kHz-10 MHz", max: 200}, limit: {max: 200}, where: corners}
  - {id: top.noise_fs, block: top, bench: noise_fs, measure: noise_uvrms, unit: uVrms,
     specified: {text: "<= 200 uVrms, 1 kHz-10 MHz", max: 200}, limit: {max: 200}, where: corners}
  # ================ the next release (the specification, "Next release") ================
  # Not built yet: each row stands on the unmet list's not-built part (oxladder/spec/unmet.yaml)
  # until its block exists.  The invariants hold for every generated instance, so each option
  # carries the specification's figures; the designer rows' limits are the ones docs/limits.md set.
  # ---------------- the segmented string-plus-R-2R 10-bit option ----------------
  - {id: dac10.inl, block: dac10, bench: codesweep, measure: inl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB", abs_max: 0.5}, limit: {abs_max: 0.5},
     where: corners, release: next}
  - {id: dac10.dnl, block: dac10, bench: codesweep, measure: dnl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB", abs_max: 0.5}, limit: {abs_max: 0.5},
     where: corners, release: next}
  - {id: dac10.inl_mc, block: dac10, bench: codesweep_mc, measure: inl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB over 40 fixed-seed MC runs", abs_max: 0.5}, limit: {abs_max: 0.5},
     where: mc, mc: true, stat: worst, release: next}
  - {id: dac10.dnl_mc, block: dac10, bench: codesweep_mc, measure: dnl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB over 40 fixed-seed MC runs", abs_max: 0.5}, limit: {abs_max: 0.5},
     where: mc, mc: true, stat: worst, release: next}
  - {id: dac10.monotonic, block: dac10, bench: codesweep, measure: monotonic, unit: bool,
     specified: null, limit: {min: 1},
     where: corners, release: next}
  - {id: dac10.settling, block: dac10, bench: step, measure: settle_fs_ns, unit: ns,
     specified: {text: "full-scale step settles to 0.5 LSB within 200 ns", max: 200}, limit: {max: 200},
     where: corners, release: next}
  - {id: dac10.noise, block: dac10, bench: noise, measure: noise_uvrms, unit: uVrms,
     specified: {text: "<= 200 uVrms, 1 kHz-10 MHz", max: 200}, limit: {max: 200},
     where: corners, release: next}
  - {id: dac10.drc_magic, block: dac10, bench: layout, measure: drc_magic_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0},
     where: typical, release: next}
  - {id: dac10.drc_klayout, block: dac10, bench: layout, measure: drc_klayout_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0},
     where: typical, release: next}
  - {id: dac10.lvs, block: dac10, bench: layout, measure: lvs_errors, unit: errors,
     specified: {text: "LVS match incl. pins and sizes", max: 0}, limit: {max: 0},
     where: typical, release: next}
  - {id: dac10.area, block: dac10, bench: layout, measure: area_mm2, unit: mm2,
     specified: {text: "<= 0.15 mm2, whole subsystem", max: 0.15}, limit: {max: 0.15},
     where: typical, release: next}
  # ---------------- the trimmed bandgap ----------------
  - {id: bandgap_trim.vref, block: bandgap_trim, bench: tempsweep, measure: vref_27c, unit: V,
     specified: {text: "near 1.2 V", min: 1.1, max: 1.3}, limit: {min: 1.1, max: 1.3},
     where: corners, release: next}
  - {id: bandgap_trim.drift, block: bandgap_trim, bench: tempsweep, measure: drift_ppm, unit: ppm/C,
     specified: {text: "<= 50 ppm/C, -40 to 125 C", max: 50}, limit: {max: 50},
     where: corners, release: next}
  - {id: bandgap_trim.trim_range, block: bandgap_trim, bench: trim, measure: trim_range_mv, unit: mV,
     specified: null, limit: {min: 60},
     where: corners, release: next}
  - {id: bandgap_trim.trim_step, block: bandgap_trim, bench: trim, measure: trim_step_mv, unit: mV,
     specified: null, limit: {max: 2},
     where: corners, release: next}
  - {id: bandgap_trim.vref_spread_mc, block: bandgap_trim, bench: trim_mc, measure: vref_untrimmed_err_mv, unit: mV,
     specified: null, limit: {abs_max: 30},
     where: mc, mc: true, stat: mean_3sigma, release: next}
  - {id: bandgap_trim.vref_trimmed_mc, block: bandgap_trim, bench: trim_mc, measure: vref_trimmed_err_mv, unit: mV,
     specified: null, limit: {abs_max: 2},
     where: mc, mc: true, stat: worst, release: next}
  - {id: bandgap_trim.drc_magic, block: bandgap_trim, bench: layout, measure: drc_magic_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0},
     where: typical, release: next}
  - {id: bandgap_trim.drc_klayout, block: bandgap_trim, bench: layout, measure: drc_klayout_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0},
     where: typical, release: next}
  - {id: bandgap_trim.lvs, block: bandgap_trim, bench: layout, measure: lvs_errors, unit: errors,
     specified: {text: "LVS match incl. pins and sizes", max: 0}, limit: {max: 0},
     where: typical, release: next}
  # ---------------- the 3.3 V output variant (pfet_g5v0d10v5, nfet_g5v0d10v5) ----------------
  - {id: opamp33.dc_gain, block: opamp33, bench: loopgain, measure: dc_gain_db, unit: dB,
     specified: {text: ">= 80 dB", min: 80}, limit: {min: 80},
     where: corners, release: next}
  - {id: opamp33.ugb, block: opamp33, bench: loopgain, measure: ugb_mhz, unit: MHz,
     specified: {text: ">= 50 MHz into 2 pF", min: 50}, limit: {min: 50},
     where: corners, release: next}
  - {id: opamp33.phase_margin, block: opamp33, bench: loopgain, measure: pm_deg, unit: deg,
     specified: {text: ">= 60 deg", min: 60}, limit: {min: 60},
     where: corners, release: next}
  - {id: opamp33.swing, block: opamp33, bench: swing, measure: swing_vpp, unit: Vpp,
     specified: {text: ">= 2 Vpp differential", min: 2.0}, limit: {min: 2.0},
     where: corners, release: next}
  - {id: opamp33.power, block: opamp33, bench: dc, measure: power_mw, unit: mW,
     specified: {text: "<= 1.8 mW incl. CMFB", max: 1.8}, limit: {max: 1.8},
     where: corners, release: next}
  - {id: opamp33.noise_1mhz, block: opamp33, bench: noise, measure: noise_1mhz_nv, unit: nV/rtHz,
     specified: {text: "<= 15 nV/rtHz at 1 MHz", max: 15}, limit: {max: 15},
     where: corners, release: next}
  - {id: opamp33.gain_margin, block: opamp33, bench: loopgain, measure: gm_db, unit: dB,
     specified: null, limit: {min: 10},
     where: corners, release: next}
  - {id: opamp33.cmfb_pm, block: opamp33, bench: cmloop, measure: cm_pm_deg, unit: deg,
     specified: null, limit: {min: 60},
     where: corners, release: next}
  - {id: opamp33.vocm_error, block: opamp33, bench: dc, measure: vocm_err_mv, unit: mV,
     specified: null, limit: {abs_max: 20},
     where: corners, release: next}
  - {id: opamp33.cmrr_dc, block: opamp33, bench: cmrr, measure: cmrr_dc_db, unit: dB,
     specified: null, limit: {min: 70},
     where: corners, release: next}
  - {id: opamp33.psrr_vdd_dc, block: opamp33, bench: psrr, measure: psrr_vdd_dc_db, unit: dB,
     specified: null, limit: {min: 60},
     where: corners, release: next}
  - {id: opamp33.psrr_vss_dc, block: opamp33, bench: psrr, measure: psrr_vss_dc_db, unit: dB,
     specified: null, limit: {min: 60},
     where: corners, release: next}
  - {id: opamp33.slew, block: opamp33, bench: slew, measure: slew_min_vus, unit: V/us,
     specified: null, limit: {min: 20},
     where: corners, release: next}
  - {id: opamp33.offset_mc, block: opamp33, bench: mc, measure: vos_mv, unit: mV,
     specified: null, limit: {abs_max: 5},
     where: mc, mc: true, stat: mean_3sigma, release: next}
  - {id: opamp33.saturated, block: opamp33, bench: op, measure: devices_saturated, unit: bool,
     specified: null, limit: {min: 1},
     where: corners, release: next}
  - {id: opamp33.dac_inl, block: opamp33, bench: codesweep, measure: inl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB", abs_max: 0.5}, limit: {abs_max: 0.5},
     where: corners, release: next}
  - {id: opamp33.dac_dnl, block: opamp33, bench: codesweep, measure: dnl_lsb, unit: LSB,
     specified: {text: "within 0.5 LSB", abs_max: 0.5}, limit: {abs_max: 0.5},
     where: corners, release: next}
  - {id: opamp33.dac_settling, block: opamp33, bench: step, measure: settle_fs_ns, unit: ns,
     specified: {text: "full-scale step settles to 0.5 LSB within 200 ns", max: 200}, limit: {max: 200},
     where: corners, release: next}
  - {id: opamp33.dac_noise, block: opamp33, bench: dac_noise, measure: noise_uvrms, unit: uVrms,
     specified: {text: "<= 200 uVrms, 1 kHz-10 MHz", max: 200}, limit: {max: 200},
     where: corners, release: next}
  - {id: opamp33.drc_magic, block: opamp33, bench: layout, measure: drc_magic_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0},
     where: typical, release: next}
  - {id: opamp33.drc_klayout, block: opamp33, bench: layout, measure: drc_klayout_errors, unit: errors,
     specified: {text: "zero errors, full DRC deck", max: 0}, limit: {max: 0},
     where: typical, release: next}
  - {id: opamp33.lvs, block: opamp33, bench: layout, measure: lvs_errors, unit: errors,
     specified: {text: "LVS match incl. pins and sizes", max: 0}, limit: {max: 0},
     where: typical, release: next}
  - {id: opamp33.ring, block: opamp33, bench: layout, measure: ring_closed, unit: bool,
     specified: {text: "guard ring confirmed by a layout check", min: 1}, limit: {min: 1},
     where: typical, release: next}
  - {id: opamp33.area, block: opamp33, bench: layout, measure: area_mm2, unit: mm2,
     specified: {text: "<= 0.15 mm2, whole subsystem", max: 0.15}, limit: {max: 0.15},
     where: typical, release: next}
