# oxladder

A Python tool that generates, simulates and signs off a quiet differential stimulus source on
SKY130: a pnp_05v5 bandgap with start-up, bias mirrors, an 8-bit differential R-2R ladder in
res_high_po, and a two-stage fully differential op-amp buffering it into 2 pF per output.

## The two commands

```
make        # creates .venv (pinned packages, sky130-hdl21 7.0.0), then runs the full flow
make test   # the short form and every test: the CI gate (.ci/run calls exactly this)
```

Both work on a fresh clone. They need, on PATH: ngspice 45, magic, netgen, klayout, and
`$PDK_ROOT/sky130A` (default `/opt/pdk`). A missing tool ends the run with one line naming it.

How long they take here: on a clean clone of 8775eb5 (2026-12-16, session 4), `make test` pinned
to two cores (`taskset -c 0,1 make test`, so JOBS=2) took **55.2 minutes** wall (53.5 min of
pytest, 105 CPU-minutes), within the 60-minute budget. Every planted fault was caught. 151 tests
passed and one failed: docs/limits.md lacked the top's new DRC/LVS rows. That is fixed in the next
commit (a docs line, checked by `tests/test_hand.py` alone). For the first 28 minutes the other
six cores were running a short-form `oxladder run`.
A short-form `oxladder run` of every block with sign-off took 28.7 minutes wall (123
CPU-minutes) on six cores. `make` (the full sweep: 45 corner conditions and 40 Monte Carlo seeds
for every block, sign-off at every corner) has not been timed end to end. At schematic level the
full form of bandgap + bias + DAC took 37 minutes on 3 jobs.

## What it produces

- `build/results.json` — every measurement, one row each (see below); `oxladder check` judges it.
- `build/sim/<block>/<stage>/<bench>/<condition>/` — each filled deck, its netlists and ngspice log.
- `build/gmid/` — gm/ID tables; `docs/gmid.png` their curves.
- `docs/limits.md` — the first milestone: every brief row, its hand-analysis figure, the decision
  and the reason (no brief limit was revised).
- `docs/datasheet.md` — written by `make` (`oxladder report`; the committed copy is from session 1's short run and predates this
  session's designs and the sign-off rows: regenerate it with `make`): per block one table with the
  brief's figure, the limit, schematic typical / worst corner / Monte Carlo mean and 3 sigma,
  extracted typical / worst, margin and status; failing or unmeasured rows are shown in red words.
- `build/layout/<block>/` — each block's Magic layout (op-amp, bandgap, bias, ladder) with its
  DRC (Magic full style and the kit's KLayout deck), netgen LVS and R+C extraction; the
  verdicts and areas are rows of stage `layout` in `results.json`, and the extracted re-runs are
  rows of stage `pex`. Pictures are in `docs/*_layout.png`, and the sign-off stage is described
  in `docs/signoff.md`. `make test` prints a fault-gate table at the end: each planted fault,
  what must fail, and whether it was caught.

## Inputs

| input | flag | default |
|---|---|---|
| resolution | `--resolution N` (2..12) | 8 |
| full-scale differential swing | `--swing VPP` (at most 2.8 Vpp: 0.2 V headroom per output at 1.8 V) | 2.0 |
| load per output | `--load PF` | 2.0 |
| corners | `--corners tt,ss,...` (tt ss ff sf fs ll hh hl lh) | the form's |
| form | `--form short` (tt, ss 125 C 1.62 V, ff -40 C 1.98 V, 8 MC seeds) or `full` (5 corners x 3 temperatures x 3 supplies, 40 seeds) | short |

All of them can also come from a YAML file (`--config inputs.yaml`, keys `resolution`,
`swing_vpp`, `load_pf`, `corners`, `form`, `mc_seeds`). Bad input gets a one-line error, exit
code 2 (3 for a missing tool), and leaves `build/` as it was.

## Commands

- `oxladder run [--no-signoff]` — simulates every block's benches over the conditions, then
  (unless `--no-signoff`) lays out, DRC/LVS-checks and extracts each block and re-runs its
  benches on the extraction; writes `build/results.json` (one row per measurement: block, parameter, corner, stage sch/pex, value,
  unit, limit, brief figure, pass) and prints the check table.
- `oxladder check [--results F] [--blocks b1,b2]` — judges a results file against the spec table;
  exits non-zero on any failing row, error row, or spec row that was planned but not measured.
- `oxladder hand` — the hand analysis and device tables (the first milestone, `docs/limits.md`).
- `oxladder tables` — gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps.
- `oxladder netlist BLOCK [--backend hdl21|spice]` — a block's netlist.

## Reading the results

`oxladder check` prints one line per spec row and condition: row, corner (`tt_27C_1v8`,
`ss_125C_1v62`, `mc_tt_27C_1v8` for mismatch Monte Carlo, `mcp_27C_1v8` for process plus
mismatch), stage (`sch` or `pex`), measured value, the limit in force, the brief's own figure,
the margin (positive inside) and PASS / FAIL / ERROR / MISSING. A simulation that failed, a
figure a deck did not print, or a planned row with no measurement is never a pass.

## Where things live

- `oxladder/spec/spec.yaml` — the one specification table (every row of the brief plus the
  designer's rows); the checker, the datasheet and CI read it.
- `oxladder/blocks/<block>/` — each block's generator, hand analysis, benches (ngspice control
  decks with `${NAME}` parameters) and layout writer, side by side (see `oxladder/blocks/README.md`).
- `oxladder/netlist.py` — one circuit description, two back-ends: Hdl21 + sky130-hdl21 when they
  import, plain SPICE otherwise (or with `OXLADDER_BACKEND=spice`).
- `oxladder/runner.py`, `oxladder/flow.py`, `oxladder/results.py` — the shared flow: fill a deck,
  run ngspice in parallel with progress, parse `RESULT` lines, judge against the table.
- `oxladder/blocks/opamp/` — two-stage fully differential op-amp (telescopic cascode, CS second
  stage, RC Miller on cap_mim_m3_1, CMFB at 0.9 V), its layout writer `layout.py`.
- `oxladder/blocks/bandgap/`, `oxladder/blocks/bias/` — Banba bandgap on pnp_05v5 with start-up;
  cascoded bias mirrors.
- `oxladder/blocks/dac/` — differential R-2R ladder in res_high_po with its switches, buffered by
  the op-amp; its layout writer `layout.py`.
- `oxladder/signoff/` — Magic Tcl writer, DRC, LVS, parasitic extraction, guard-ring and shield check.
- `oxladder/gmid.py`, `oxladder/hand/` — device tables and the foundation's first-cut hand analyses.
- `tests/` — tests; `tests/cases/` inputs the project writes itself, `tests/fixtures/` files
  taken from elsewhere.

## Packages

Pinned in `requirements.txt` and `requirements-hdl21.txt`; all are served as the brief names
them (hdl21 7.0.0 and sky130-hdl21 7.0.0 on Python 3.11). If the Hdl21 install fails, `make`
says so and the generators emit plain SPICE.

## Status (what meets its spec today, measured by the benches, 2026-12-16, session 4)

Short form = tt_27C_1v8, ss_125C_1v62, ff_m40C_1v98; "extracted" = the layout's flattened R+C
netlist in the same benches (stage `pex`). `docs/datasheet.md` is the short-form run of every
block with sign-off made at the end of session 4 (its inputs table says so). `make` (the full
sweep with sign-off at every corner) has **not** been run end to end; the full form was run at
schematic level for every block except the top (below).

- **Op-amp, schematic:** the full-form fix of branch `h_opamp` is back (branch `h_opfix`: vbnc
  from a replica of the NMOS cascode on a resistor, stage-1 PMOS loads and CMFB diodes at L 0.5
  / gm/ID 15.5, Cc from 1.5 x 50 MHz; see `hand.py`). Full form (45 corners + 40-seed MC,
  schematic, `oxladder run --blocks opamp --form full --no-signoff`, 2026-12-16): **every one of
  the 813 measured rows passes** (the 4 layout rows are not run without sign-off). The 10 rows
  that failed without the fix: PSRR(vdd) sf_m40C_1v62 41.0 -> 61.5 dB (the thinnest; the other
  five 1.62 V corners 69.6-78.2), PSRR(vss) sf_m40C_1v62 52.8 -> 66.1 dB, saturation at
  ss_125C_1v8/1v98 and sf_m40C_1v62 now pass. Thinnest elsewhere: PSRR(vss) 60.77 dB
  fs_125C_1v98, UGB 53.63 MHz sf_125C_1v62, CMFB PM 63.7 deg and cmfb_pm_port 50.9 deg at
  ss_125C_1v62, power 1.58 mW ff_125C_1v98.
  Why it was reverted, and what was found: (1) the DAC's slow settling was a **bench fault**,
  not the op-amp: the DAC step deck's two DUT copies shared one 20 uA ibias source, so each
  buffer ran at 10 uA; with x1 = 10 uA x R from the replica that put x1 at 0.24 V and the input
  pair at VDS 19 mV (tt), a linear tail of tau ~27 ns (vs 6.7). With one source per copy the
  fixed op-amp settles in 130.3 ns at tt, main's op-amp in 130.5 (measured); short form
  130.3 / 138.1 / 126.3 ns (tt / ss_125C_1v62 / ff_m40C_1v98, every DAC row passes).
  (2) cmfb_pm_port after extraction still **fails** at tt and ss: see below.
- **Op-amp, extracted:** DRC (Magic, KLayout) and LVS clean, ring closed. Short form with
  sign-off on h_opfix: every re-run row passes except `opamp.cmfb_pm_port` at tt 45.09 and
  ss_125C_1v62 43.44 deg (limit 47; ff_m40C_1v98 48.30); UGB 71.55 / 52.98 / 93.13 MHz, PM 66.8
  / 62.9 / 69.1 deg, gain margin 12.6 / 14.3 / 10.8 dB. The sense MIMs now have their bottom
  plates on the outputs (+0.7 deg). An extraction split by hand at mc1's gates gives a probe CM
  PM of 59.6 deg at ss_125C_1v62 (schematic 63.7): the real loop loses ~4 deg, the port bench's
  offset grows the rest (docs/signoff.md, "The CMFB loop after extraction", with the levers
  measured and why none was taken).
- **Bandgap:** every schematic row passes at all 45 full-form corners and the 40-seed MC
  (drift, start-up at both ramps, line regulation, PSRR, noise, power) with the old output
  filter (RF 2 Mohm, CF 7 units); the present RF 1 Mohm / CF 13 units (same (RF + R3) CF,
  `bandgap/hand.py`) was run at the short form only (branch h_bgarea: 52 of 52 bandgap rows
  pass at sch and pex, `oxladder run --blocks bandgap --form short`). Layout 0.0487 mm2
  (288 x 169 um; 0.0539 at 221 x 244 before, 0.0612 before that: pnp array and one block of
  every resistor chain in the bottom band, MOS rows at the band's width, MIM buses below the
  array), DRC/LVS clean; its benches re-run on the extraction at the short form and pass
  (h_bgarea pex, tt / ss_125C_1v62 / ff_m40C_1v98: vref 1.184 / 1.179 / 1.189 V, drift 19.9 /
  21.9 / 20.4 ppm/C, noise 74.7 / 81.2 / 69.8 uVrms, PSRR(1 kHz) 51.3 / 36.1 / 60.1 dB).
- **Bias:** at the full form (schematic) every current row passes; the op-amp run from the bias passed at 43 corners and did not start
  at sf_27C_1v62 and fs_m40C_1v98. Its bench now starts with a 100 us supply ramp: those two
  give 67.0 / 88.0 MHz and the other corners keep their UGB to 0.01 % (spot-checked, not a full
  re-run). The MAY_FAIL allowance in `tests/test_bias.py` is gone: the bias-fed UGB at
  ss_125C_1v62 is above 50 MHz at the short form (datasheet).
- **DAC (ladder + buffer, ideal references):** passes every row at the full form (schematic,
  45 corners, 40 seeds) and at the short form after extraction; ladder layout DRC/LVS clean,
  ring and shield pass. The code sweep is one dc sweep of a decoded code voltage (every code
  solved from the last: 4 min instead of 28 for the extracted ladder, same INL/DNL).
- **Top (bandgap, bias, per-rail reference drivers, ladder, output buffer):** passes every top
  row at the three short-form corners (INL, DNL, settling, noise; numbers in the datasheet).
  The full sweep and MC of the chain have not been run. The code sweep is a staircase (each
  code held 1 us, `static_drift_lsb` proves the samples settled), not the DC sweep the brief
  asks for: ngspice's Newton does not converge on the chain (the op-amp alone needs gmin
  stepping even for 1 mV steps of vdd), and a dc sweep of transient operating points was no
  faster (293-381 against 209-294 CPU s a corner) and unsettled at ff_m40C_1v98 (header of
  `blocks/top/benches/codesweep.spice`). The deck errors unless the bandgap sits within
  1.0-1.4 V at every code (test: start-up leg removed).
- **Top layout:** placed and routed from the tool's Magic Tcl: the four blocks and a glue cell
  of the top's own devices in two shelves, every net between them in one metal3 channel, block
  supplies on the vdd/vss rings (docs/signoff.md). Magic and KLayout full DRC 0 errors, netgen
  LVS against the top generator's Circuit (the blocks as sub-circuits) matches uniquely with
  pins and properties; planted net_short, route_open (LVS) and spacing_cut (DRC) are caught.
  Top extraction (`--form full` only, step bench at tt_27C_1v8 / ss_125C_1v62 / ff_m40C_1v98):
  the flattened **R+C** netlist (27.6 k R, 12.4 k C) with every wiring resistor below 1 ohm
  shorted (`pex.reduce_rc`: 24.8 k R, 10.0 k C). At tt: full-scale settling 133.7 ns
  (schematic 134.2), major carry 62.2 ns (43.4), carry glitch 1147 pV.s (485), full-scale
  value 0.975 V (0.989: the wiring resistance costs about 1.4 % of gain, judged by no row),
  ss_125C_1v62 147.4 ns (148.9), ff_m40C_1v98 126.9 ns (126.4); 447-890 CPU-s a condition.
  docs/signoff.md gives the corners and the 0.1 / 1 / 10 ohm
  comparison. The top's noise benches are not re-run extracted.
- **Area: fails, 0.2122 mm2** (`top.area`, branch h_area, `oxladder run --blocks top,bandgap
  --form short`, 2026-12-16) against the brief's 0.15 mm2; it was 0.2440. Outline 409.6 x
  517.9 um. Block cells: op-amp 0.0442 (179 x 247 um), bandgap 0.0539 (221 x 244; was 0.0612),
  bias 0.0048 (40 x 118), ladder 0.0491 (211 x 232), glue 0.0351 (143 x 244; was 0.0510):
  sum 0.1871, so rings, channel and shelf mismatch cost 0.025. What moved:
  - refp/refn decoupling removed (C_DEC 10 pF per rail -> 0) and the bandgap filter cap from
    a kT/C budget (10 -> 5.4 pF): `blocks/top/hand.py` gives the measurements. Top rows at
    schematic, tt / ss_125C_1v62 / ff_m40C_1v98: FS settling 134.2 / 148.9 / 126.4 ns (was
    133.3 / 142.7 / 124.8), noise_fs 150.6 / 178.8 / 130.7 uVrms (was 151.9 / 181.8 / 130.4),
    INL 0.22 / 0.36 / 0.16, DNL 0.14 / 0.21 / 0.11 LSB (was 0.22 / 0.35 / 0.16 and 0.14 / 0.20 /
    0.11); mid-scale noise unchanged (112.1 / 133.6 / 97.5). "Was": the same benches with the old
    caps, re-run on this branch.
  - glue re-laid out (resistor chains in one block, devices in rows beside it, MIMs above);
  - bandgap re-laid out (pnp array, R3/RS/RF and MP0/MS1 rows in one bottom band, rows 210 um);
    extracted drift 17.7 / 19.7 / 18.3 ppm/C, vref 1.188 / 1.183 / 1.193 V, noise 75.1 / 81.6 /
    70.0 uVrms, all rows pass.
  What 0.15 would take: the two shelves are each set by a block about 245 um tall (op-amp 247,
  glue/bandgap 244), the width by op-amp + bandgap (402 um). Block cells must fall by about
  0.055 mm2: the op-amp and ladder layouts have large empty areas (the ladder's resistor array
  is ~0.019 of its 0.049 mm2), the bandgap is MIM-limited (19 units of 30 x 30 um over its rows)
  and resistor-limited (the 2p85 tap dividers are set by the drift MC), and the glue holds 9
  MIM units of 5 nets that cannot share a column.
