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

How long they take here: `make test` took 5.5 to 11 minutes on 8 cores (41 to 63 CPU-minutes)
plus about 1 minute for the venv. A 2-core run (`taskset -c 0,1 make test JOBS=2`, clean clone)
was stopped after 25 minutes with two DAC benches timed out: the runner then sized its pool by the
machine's cores, not the process's, and put 8 ngspice runs on 2 cores. It now uses the affinity
and a 30-minute bench timeout; the 2-core time has not been re-measured. The venv
install is about 1 minute. `make` (the full sweep: 45 corner conditions and 40 Monte Carlo seeds
for every block) is much longer; it has not yet been timed end to end.

## What it produces

- `build/results.json` — every measurement, one row each (see below); `oxladder check` judges it.
- `build/sim/<block>/<stage>/<bench>/<condition>/` — each filled deck, its netlists and ngspice log.
- `build/gmid/` — gm/ID tables; `docs/gmid.png` their curves.
- `docs/limits.md` — the first milestone: every brief row, its hand-analysis figure, the decision
  and the reason (no brief limit was revised).
- `docs/datasheet.md` — written by `make` (`oxladder report`): per block one table with the
  brief's figure, the limit, schematic typical / worst corner / Monte Carlo mean and 3 sigma,
  extracted typical / worst, margin and status; failing or unmeasured rows are shown in red words.
- Layouts (Magic, built by the tests today): op-amp and ladder, with DRC (Magic full style and the
  kit's KLayout deck), netgen LVS and extraction under the tests' temporary build folders;
  pictures in `docs/*_layout.png`; the sign-off layer is described in `docs/signoff.md`.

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

- `oxladder run` — simulates every block's benches over the conditions, writes
  `build/results.json` (one row per measurement: block, parameter, corner, stage sch/pex, value,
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

## Status (what meets its spec today, measured by the benches)

- Op-amp, schematic: every row passes at the short-form corners except PSRR (single-ended
  output, to vdd 55 dB and to vss 30 dB at tt against 60 dB: the common-mode loop gain is only
  22-27 dB in the unity-gain configuration). Over the full form PSRR fails at most corners and the
  50 mV saturation margin row fails at 18 of 45 corners by 3-18 mV. The test marks the PSRR rows
  as a strict expected failure, so the failure stays visible and the test breaks when it is fixed.
- Op-amp, extracted (layout): phase margin 56.1 deg at tt against 60 deg (schematic 79.5 deg).
- Bandgap: Vref 1.195-1.200 V and drift 19.5-23.7 ppm/C at every corner; output noise
  540-742 uVrms against the 100 uVrms designer limit (fails everywhere); Monte Carlo drift worst
  50.9 ppm/C over 40 seeds (fails by 0.9); PSRR at 1 kHz fails at one corner by 1.4 dB.
- DAC, schematic, buffered: INL/DNL, settling, noise pass at the short-form corners and over
  Monte Carlo (40 seeds run once: worst DNL 0.33 LSB); reference noise is not yet included
  (ideal references in the DAC benches).
- DAC, extracted ladder layout: INL 2.88 LSB and DNL 1.41 LSB at tt, from the layout's wiring
  resistance (long metal2 buses): the ladder layout must be re-routed.
- Not yet built: the top-level bench (reference, bias, ladder and buffer together), the bandgap and
  top layouts, `pex` rows in results.json from the flow, the full datasheet of issue 7.
