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

## Where things live

- `oxladder/spec/spec.yaml` — the one specification table (every row of the brief plus the
  designer's rows); the checker, the datasheet and CI read it.
- `oxladder/blocks/<block>/` — each block's generator, hand analysis, benches (ngspice control
  decks with `${NAME}` parameters) and layout writer, side by side (see `oxladder/blocks/README.md`).
- `oxladder/netlist.py` — one circuit description, two back-ends: Hdl21 + sky130-hdl21 when they
  import, plain SPICE otherwise (or with `OXLADDER_BACKEND=spice`).
- `oxladder/runner.py`, `oxladder/flow.py`, `oxladder/results.py` — the shared flow: fill a deck,
  run ngspice in parallel with progress, parse `RESULT` lines, judge against the table.
- `tests/` — tests; `tests/cases/` inputs the project writes itself, `tests/fixtures/` files
  taken from elsewhere.

## Packages

Pinned in `requirements.txt` and `requirements-hdl21.txt`; all are served as the brief names
them (hdl21 7.0.0 and sky130-hdl21 7.0.0 on Python 3.11). If the Hdl21 install fails, `make`
says so and the generators emit plain SPICE.
