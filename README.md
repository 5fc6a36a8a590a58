# oxladder

A Python tool that generates, simulates and signs off a quiet differential stimulus source on
SKY130: a pnp_05v5 bandgap with start-up, bias mirrors, an 8-bit differential R-2R ladder in
res_high_po, and a two-stage fully differential op-amp (telescopic cascode, common-source second
stage, RC Miller on cap_mim_m3_1, continuous-time CMFB at 0.9 V) buffering it into 2 pF per
output. It writes every netlist, runs every bench in ngspice at the corners you ask for, lays
each block out in Magic, checks DRC (Magic and the kit's KLayout deck) and LVS (netgen), re-runs
the benches on the extracted layout, and writes a datasheet.

## The two commands

```
make        # creates .venv (pinned packages), then runs the full flow and writes the datasheet
make test   # the short form of the flow, then the tests: the CI gate (.ci/run calls exactly this)
```

Both work on a fresh clone. They need, on PATH: ngspice 45, magic, netgen, klayout, and the
sky130A kit under `$PDK_ROOT` (default `/opt/pdk`; `$PDK` names the kit, default sky130A). A
missing tool or kit ends the run with one line naming it (exit code 3).

- `make` runs `oxladder tables` (gm/ID tables), `oxladder hand` (hand analysis), then
  `oxladder run --form full` (every block at 5 MOS corners x 3 temperatures x 3 supplies, 40
  Monte Carlo seeds, layouts, DRC, LVS and the extracted re-runs), writes `docs/datasheet.md`,
  and ends with the unmet list held against that run.
- `make test` runs `oxladder run --config tests/cases/ci_short.yaml --build build/ci` (the short
  form: tt at 27 C 1.8 V, ss at 125 C 1.62 V, ff at -40 C 1.98 V, an 8-seed Monte Carlo; every
  block laid out, DRC- and LVS-checked; the op-amp's benches re-run on its extraction at the
  three conditions and the ladder's code sweep at tt), then pytest, whose tests read that run and
  plant faults (the whole chain, like every block, at the three conditions). It prints the fault
  gate (each planted fault and whether it was caught), where the time went, and last the unmet
  list with this run's value beside each entry, the rows not built apart.
  `JOBS=N make test` sets the parallel runs (default: the cores the process may use).
- `make release TAG=v1` tags a release; it is refused while the unmet list holds a row that is
  not out of reach (see "The unmet list"), and unless `build/results.json` is a full-form run
  with sign-off in which every row passes but those out of reach.

How long they take here (an 8-core Xeon virtual machine, Debian 13): see "Run times" below.

## Inputs

| input | flag | default |
|---|---|---|
| resolution | `--resolution N` (2..12) | 8 |
| full-scale differential swing | `--swing VPP` (at most 2.8 Vpp: 0.2 V headroom per output at 1.8 V) | 2.0 |
| load per output | `--load PF` | 2.0 |
| corners | `--corners tt,sf,...` (MOS: tt ss ff sf fs; R/C: ll hh hl lh) | the form's |
| form | `--form short` or `full` | short |
| Monte Carlo seeds | `--mc-seeds N` | 8 short, 40 full |

The conditions a run simulates:

- `--form short` without `--corners`: tt at 27 C 1.8 V, ss at 125 C 1.62 V, ff at -40 C 1.98 V.
- `--form short --corners tt,sf`: exactly the asked corners, each at 27 C 1.8 V and at the
  short form's two extremes (125 C 1.62 V and -40 C 1.98 V): tt_27C_1v8, tt_125C_1v62,
  tt_m40C_1v98, sf_27C_1v8, sf_125C_1v62, sf_m40C_1v98.
- `--form full`: each corner (default tt ss ff sf fs) at -40, 27 and 125 C and 1.62, 1.8 and
  1.98 V.

All inputs can also come from a YAML file (`--config inputs.yaml`, keys `resolution`,
`swing_vpp`, `load_pf`, `corners`, `form`, `mc_seeds`, and `plan`: per block, the `conditions`
its schematic benches run at, `pex` (`all`, `none` or a list of benches re-run on its
extraction) and `pex_conditions`). Bad input gets one line on stderr and exit code 2, and leaves
`build/` as it was; an unknown corner name is refused.

Runs end on counts, not on the clock: ngspice's iteration and stepping limits are written into
every deck, transients have a fixed maximum step, and the code, sample and corner counts come
from the inputs. Each tool has only a hang guard (`oxladder/guards.py`) far above its measured
time; a run that hits one is reported as a tool fault with its command, never as a figure.

## What it produces

- `build/results.json` — this run's measurements and nothing else: one row per (spec row,
  condition, stage `sch`, `pex` or `layout`) with its value, limit, specified figure and verdict;
  the run's id, inputs, plan and the sha256 of every netlist it simulated. A new run replaces
  the file and clears `build/sim` and `build/layout`, so no figure of an earlier run remains.
- `build/sim/<block>/<stage>/<bench>/<condition>/` — each filled deck, its netlists, the kit
  library section it loaded and the ngspice log.
- `build/layout/<block>/` — each block's Magic layout, its DRC reports (Magic full style and the
  kit's KLayout deck), netgen LVS report and R+C extraction.
- `build/gmid/` — gm/ID tables of nfet_01v8 and pfet_01v8 (`docs/gmid.png` their curves).
- `docs/datasheet.md` (written by `make`; `oxladder report --out F` for another run; the committed
  copy is a `make test` run, short form, as its header and worst-column notes say) — the run it
  shows (id, times, netlist digest), its inputs, the layout sign-off, power per block, one table
  per block, the plots, and the unmet list held against that run. It refuses a results file that
  names no run or mixes runs, and a build folder holding another run's simulations.
- `build/ci/` — `make test`'s run: `results.json`, `run.txt` (progress and check table),
  `runs.jsonl` (one line per tool run: CPU and wall seconds), `sim/` and `layout/`.

## Reading the datasheet

Each block's table has one line per spec row: the specification's figure (`specified`; `-` for
a designer row), the limit in force (the specification's figure, or the one `docs/limits.md`
set for a designer row: limits never change), the schematic
value at typical (`sch typ`), the worst over the run's conditions with the condition named
(`sch worst`: for a minimum the smallest value, for a maximum the largest, for a symmetric bound
the largest magnitude), the Monte Carlo mean and 3 sigma, the same for the extraction (`pex`),
the margin (positive inside) and the status. The line above each table says which conditions
the worst columns cover: in a short run that is three conditions, not every corner. A row that
failed, errored or was not measured is shown in red words, never left out.

`oxladder check [--results F]` prints the same judgement as a table: row, condition, stage,
measured value, limit, specified figure, margin and PASS / FAIL / ERROR / MISSING (a planned row
with no measurement, with the reason, for instance a bench that cannot run on the extraction).

## The unmet list

`oxladder/spec/unmet.yaml` lists every (spec row, stage, condition) the design does not meet
yet (`entries`: the value last measured and the date and form of that run, a record and not a
figure of the present run; the limit; the specification's figure; why it fails and what would
fix it), and every row of the specification that is not built yet (`not_built`: the next
release's 10-bit segmented option, trimmed bandgap and 3.3 V output variant, and the chain's
Monte Carlo bench; what each part is, why it is not built, what building it takes). `oxladder
unmet` prints the rows not met, then the rows not built, each under its count, and ends with
`unmet: N not met (K out of reach), M not built`; the list is empty, and the specification met,
only when that line reads `unmet: none`. `oxladder unmet --results F` holds a run to it, and so
do `oxladder run`, `make` and `make test`:

- a row that fails, errors or is missing and is not on the list fails the run;
- a listed row that the run measured and passed fails the run too (the entry is stale: take it
  off);
- a row listed as not built that the run simulated fails the run (it is built now: list what
  it does not meet as an entry);
- an entry naming no spec row, or another limit or specified figure than the spec table's, is
  refused.

An entry may also record `analysis` (why the figure is out of reach) and `attempts` (date, what
was tried, the figure it gave). With the analysis and three attempts the row is *out of reach*:
it is printed so, with its best figure, and it is the only kind of row that `make release` lets
stand; any other row, a row not built included, refuses the release.

Entries of conditions a run did not plan (the full form's, in `make test`) are shown as "not run
here" and judged by the runs that plan them. A run with a planted fault (`--fault`) is judged row
by row instead.

## Commands

- `oxladder run [--no-signoff] [--blocks b1,b2]` — one run (see Inputs); prints the check table
  and the unmet list; exit 0 when the run holds the list.
- `oxladder check [--results F] [--blocks b1,b2] [--stages sch,pex,layout]` — judges a results
  file against the spec table; exit 1 on any row that is not a pass.
- `oxladder unmet [--results F]` — the unmet list (held against a run with `--results`).
- `oxladder report [--results F] [--out F] [--build D]` — the datasheet of one run.
- `oxladder release --tag T [--dry-run]` — tags a release (see `make release`).
- `oxladder hand` — the hand analysis and device tables (the first milestone, `docs/limits.md`).
- `oxladder tables` — gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps.
- `oxladder netlist BLOCK [--backend hdl21|spice]` — a block's netlist.
- `oxladder timing [--log F]` — where a run's time went (the runs logged to `$OXLADDER_RUNLOG`).

## Run times

Measured here (8-core Xeon virtual machine, Debian 13):

- `make test` on a clean clone with an empty HOME on two cores (`HOME=$(mktemp -d) taskset -c 0,1
  bash .ci/run`, JOBS=2, 2026-12-17, the chain at three conditions): **9.7 and 8.8 minutes** in
  two runs, set-up included, of which `make test` 8.9 and 8.1 minutes and 15.7 and 14.0
  CPU-minutes of tool runs; in the last, 272 tests passed, every planted fault was caught and
  the run held the unmet list. Two earlier runs of
  the same gate (the chain at typical only) took 16.5 and 16.7 minutes on the same machine, the
  difference being the machine's own speed (27 CPU-minutes for less work). The longest single
  run is the ladder's extracted code sweep at tt, 198 to 248 s. The budget is 60 minutes (the
  specification), 45 by design.
- `make` (the full form with sign-off and every extracted re-run at every condition) has not been
  timed end to end. Its parts were: `oxladder run --form full` with every block's extracted
  re-runs at all 45 conditions except the ladder's (at the three short-form conditions) took
  **1 hour 59 minutes** with 5 runs in parallel (2026-12-17), 563 CPU-minutes of tool runs: the
  bandgap's extracted benches 323, the op-amp's 87, the chain's schematic 49, its extracted step
  30 (three conditions), the ladder's extracted benches 46 (three conditions), the bias's
  extracted benches 5, all schematic benches of the other blocks 19. The ladder's extracted benches take about 9 CPU-minutes a
  condition (more where the code sweep hits its hang guard), so `make` needs roughly 6 CPU-hours
  more than that run: about 2 hours on 8 cores.

## Where things live

- `oxladder/spec/spec.yaml` — the one specification table (every row of the specification plus the
  designer's rows, the next release's included); the checker, the datasheet and CI read it.
  A limit never changes: the loader refuses a specification row whose limit is not the
  specification's figure, and `tests/test_specification.py` holds every row to the
  specification's words (a copy in `tests/fixtures/specification.md`, the phrases mapped in
  `tests/cases/specification_phrases.yaml`) and to the tables of `docs/limits.md` (the first
  milestone: every limit, its hand-analysis figure and reason, the conditions the project set).
  `oxladder/spec/unmet.yaml` — the unmet list.
- `oxladder/blocks/<block>/` — each block's generator, hand analysis, benches (ngspice control
  decks with `${NAME}` parameters), layout writer and sign-off view, side by side
  (`oxladder/blocks/README.md`):
  - `opamp/` — the two-stage fully differential op-amp (`layout.py`, `layout_pair.py`);
  - `bandgap/` — Banba bandgap on pnp_05v5 with its start-up leg;
  - `bias/` — cascoded bias mirrors feeding the op-amp and the reference;
  - `dac/` — the differential R-2R ladder in res_high_po with its switches, buffered by the op-amp;
  - `top/` — the whole chain (bandgap, bias, reference drivers, ladder, output buffer) and its
    placed and routed layout.
- `oxladder/flow.py`, `oxladder/runner.py`, `oxladder/results.py`, `oxladder/unmet.py`,
  `oxladder/report.py` — the shared flow: fill a deck, run ngspice in parallel with progress,
  parse `RESULT` lines, judge against the table and the unmet list, write the datasheet.
- `oxladder/signoff/` — Magic Tcl writer, DRC, LVS, parasitic extraction, guard-ring and shield
  checks (`docs/signoff.md`).
- `oxladder/pdk.py` — the kit's name and paths, read in this one place.
- `oxladder/netlist.py` — one circuit description, two back-ends: Hdl21 + sky130-hdl21 when they
  import, plain SPICE otherwise (or with `OXLADDER_BACKEND=spice`).
- `oxladder/gmid.py`, `oxladder/hand/` — device tables and the first-cut hand analyses.
- `tests/` — the tests; `tests/cases/` inputs the project writes itself, `tests/fixtures/` files
  taken from elsewhere.

## Packages

Pinned in `requirements.txt` and `requirements-hdl21.txt`; all are served as the specification names
them (hdl21 7.0.0 and sky130-hdl21 7.0.0 on Python 3.11). If the Hdl21 install fails, `make`
says so and the generators emit plain SPICE; `make test` then fails, since its back-end tests
compare the two.
