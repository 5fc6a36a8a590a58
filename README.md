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

How long they take here: `make test` took 15.5 to 17.5 minutes on 8 cores (95-97 CPU-minutes) on a
clean clone on 2026-12-16, plus about 1 minute for the venv. On 2 cores that is about 45 minutes if it
scales with CPU time; this has not been measured with `taskset -c 0,1` since the layout sign-off
and the top-level chain were added. The landing CI run before they were added took 416 s. `make` (the full sweep: 45 corner conditions and 40 Monte Carlo seeds
for every block) is much longer; it has not yet been timed end to end.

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

## Status (what meets its spec today, measured by the benches, 2026-12-16)

Short form = tt_27C_1v8, ss_125C_1v62, ff_m40C_1v98; "extracted" = the layout's flattened R+C
netlist in the same benches (stage `pex`).

- **Op-amp, schematic:** every row passes at the short-form corners: DC gain 95.8-102.1 dB,
  UGB 55.5-92.9 MHz, PM 77.7-83.8 deg, swing 2.64-3.16 Vpp, power 1.24-1.53 mW, noise
  8.4-12.2 nV/rtHz, PSRR 68.8-79.5 dB. MC (8 seeds): offset 1.9 mV, CMRR 73.8 dB.
  Full-form spot checks still fail PSRR at cold low-supply corners: sf_m40C_1v62 vdd 41.0 /
  vss 52.8 dB and ss_m40C_1v62 vdd 56.7 dB, against 60 dB. The 50 mV saturation margin of the
  CMFB pair is short by about 8 mV at sf_m40C_1v62. The full 45-condition sweep has not been
  re-run on this design.
- **Op-amp, extracted:** DRC (Magic, KLayout) and LVS clean, ring closed, 0.046 mm2. Extracted
  PM 53.1-59.5 deg (limit 60), UGB 46.2 MHz at ss_125C_1v62 (limit 50), PSRR 56.9 / 59.3 dB at
  ss_125C_1v62: all three **fail**. Other extracted rows pass. Test: strict xfail in
  `tests/test_flow_signoff.py`.
- **Bandgap:** Vref 1.187-1.201 V; drift 18.9-22.4 ppm/C; MC drift (40 seeds) worst
  38.8 ppm/C. Noise 77.5 uVrms (tt), worst 89.7 (limit 100), after an on-chip 2 Mohm / 12.7 pF
  output filter. PSRR 1 kHz >= 32.6 dB. Start-up passes at every corner. Layout DRC/LVS clean,
  0.0895 mm2.
- **Bias:** 20 uA delivered, -5.5 .. +2.5 % over the short form. The op-amp, run from this bias
  instead of an ideal current: tt 102 dB, 73.5 MHz, 81.9 deg. At ss_125C_1v62 its UGB is
  49.6-52.2 MHz, at the 50 MHz edge, depending on the run. Layout DRC/LVS clean, 0.0048 mm2.
- **DAC (ladder + op-amp buffer, ideal references):** INL/DNL, settling and noise pass at the
  short form and over MC. The re-routed ladder layout is DRC/LVS clean, ring and shield pass,
  0.0536 mm2. Extracted ladder: INL 0.08 / DNL 0.16 LSB at tt (was 2.88 / 1.41).
- **Top (the whole chain: bandgap, bias, reference buffer, ladder, output buffer):** **fails**.
  At tt, INL 0.91 / DNL 0.96 LSB and full-scale settling 260 ns, against 0.5 LSB and 200 ns;
  ss_125C_1v62 is far worse (INL 10.9 LSB). The reference buffer (the project's op-amp driving
  refp/refn) rings on the ladder's switching load. Noise 112 / 167 uVrms (mid / full scale, tt)
  passes. Test: strict xfail in `tests/test_top.py`.
- **Area:** no top-level layout yet, so `top.area` is not measured. The signed-off blocks
  already sum to about 0.19 mm2 (op-amp 0.046, bandgap 0.090, ladder 0.054, bias 0.005), and a
  second op-amp as reference buffer adds about 0.05 mm2. The brief's 0.15 mm2 will **not** be met
  without shrinking the bandgap (its MIM filter capacitor and 5x5 pnp array) and the op-amp
  (its MIM caps).
