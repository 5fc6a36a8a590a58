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

How long they take here: on a clean clone of 30d9490 (2026-12-16), `make test JOBS=4` passed 147
tests in 31.5 minutes (117 CPU-minutes) on an 8-core machine shared with other runs; the landing CI
run of session 2 took 743 s. A 2-core run (`taskset -c 0,1`) has **not** been measured: at 117
CPU-minutes it would exceed the 60-minute budget if it scaled with CPU time, so the short form
needs trimming. A short-form `oxladder run` of every block with sign-off took 58 minutes wall
(195 CPU-minutes) on the shared machine. `make` (the full sweep: 45 corner conditions and 40 Monte
Carlo seeds for every block) has not been timed end to end.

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

## Status (what meets its spec today, measured by the benches, 2026-12-16, session 3)

Short form = tt_27C_1v8, ss_125C_1v62, ff_m40C_1v98; "extracted" = the layout's flattened R+C
netlist in the same benches (stage `pex`). `docs/datasheet.md` is the short-form run of every
block with sign-off made at the end of this session (see its inputs table); `make` (the full
sweep) has not been run end to end.

- **Op-amp, schematic:** every row passes at the short-form corners (UGB 52.7-82.1 MHz, PM
  72.5-79.7 deg, gain margin 13.5-18.7 dB, PSRR >= 68.8 dB, CMFB PM 62.4-68.2 deg; MC 8 seeds:
  offset 1.9 mV, CMRR 73.8 dB). The Miller resistor was drawn as one resistor with `m=2`, which
  ngspice ignores on the kit's resistor (schematic 984 ohm, layout 492 ohm): it is now one
  resistor per side (852 ohm, Rz*gm2 = 2.25), and `Circuit.res` refuses `m != 1`.
  Full-form spot checks (session 2, not re-run) failed PSRR at cold low-supply corners
  (sf_m40C_1v62 vdd 41.0 / vss 52.8 dB, ss_m40C_1v62 vdd 56.7 dB, against 60 dB).
- **Op-amp, extracted:** DRC (Magic, KLayout) and LVS clean, ring closed, 0.046 mm2. Every
  re-run row passes at the three corners: PM 68.2-70.9 deg, UGB 52.5-87.6 MHz, gain margin
  10.7-15.3 dB, PSRR >= 65.5 dB. Thin margins: UGB +2.5 MHz at ss, gain margin +0.7 dB at ff.
  The op and cmloop benches are not re-run on the extraction (see `blocks/opamp/signoff.py`).
- **Bandgap:** schematic rows pass (drift about 19-25 ppm/C, noise < 100 uVrms). Layout
  0.0612 mm2 (MIMs now over the device rows), DRC/LVS clean. The start-up bench now runs on
  the extraction too (the extraction keeps the bench's internal net names).
- **Bias:** the op-amp run from the bias **fails** its UGB at ss_125C_1v62: 49.84 MHz against
  50 (schematic and extracted), since the real Miller resistor lowered the op-amp's ss UGB to
  52.7 MHz; `tests/test_bias.py` still allows that one corner (MAY_FAIL), a hole to close.
- **DAC (ladder + buffer, ideal references):** passes at the short form and MC; ladder layout
  0.0487 mm2, DRC/LVS clean, ring and shield pass.
- **Top (bandgap, bias, per-rail reference drivers, ladder, output buffer):** passes every top
  row at the three short-form corners: INL 0.16-0.35 LSB, DNL 0.11-0.20 LSB (static: each code
  held 1 us, `static_drift_lsb` < 0.001 LSB proves the samples settled), full-scale settling
  125-144 ns, noise at full scale 130-182 uVrms (limit 200). The full sweep and MC of the chain
  have not been run. The code sweep is a staircase, not the DC sweep the brief asks for: ngspice's
  Newton does not converge on the chain (the op-amp alone needs gmin stepping even for 1 mV
  steps of vdd), and a dc sweep of transient operating points was no faster (293-381 against
  209-294 CPU s a corner) and unsettled at ff_m40C_1v98 (header of `blocks/top/benches/codesweep.spice`).
  The deck errors unless the bandgap sits within 1.0-1.4 V at every code (test: start-up leg
  removed).
- **Top layout (session 4):** placed and routed from the tool's Magic Tcl: the four blocks and a
  glue cell of the top's own devices in two shelves, every net between them in one metal3
  channel, block supplies on the vdd/vss rings (docs/signoff.md). Magic and KLayout full DRC 0
  errors, netgen LVS against the top generator's Circuit (the blocks as sub-circuits) matches
  uniquely with pins and properties; planted net_short, route_open (LVS) and spacing_cut (DRC)
  are caught. Top sign-off (build, both DRCs, LVS) took 73 s wall, 78 CPU-s.
  Top extraction: the flattened R+C netlist (8.6 s, 27.6 k resistors, 12.4 k capacitors) does
  **not** simulate: at tt the step bench's transient operating point failed ("timestep too
  small") under KLU and ran past the 30-minute bench timeout without it; the noise bench also
  passed 30 minutes. So only `--form full` re-runs the top's step bench, at typical only, on a
  **C-only** extraction (devices and wiring capacitance, no wiring resistance): full-scale
  settling 144.0 ns (schematic 133.3), major carry 66.3 ns (45.6), both within 200 ns. That top
  sign-off costs 663 s wall, 11.4 CPU-minutes (the step bench 557 s), too much for `make test`.
  No R+C figure of the whole chain exists; each block's figures hold on its own R+C extraction.
- **Area: fails.** The top outline is 0.2440 mm2 (was 0.2481 as an unrouted floorplan; the glue
  cell went from 0.0670 to 0.0510 mm2) against the brief's 0.15 mm2; the block cells alone sum to
  about 0.21 mm2.
