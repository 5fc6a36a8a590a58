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

`make test` first runs the short form once (`oxladder run --config tests/cases/ci_short.yaml
--build build/ci`: every block's schematic benches at tt, ss 125 C 1.62 V and ff -40 C 1.98 V
with an 8-seed Monte Carlo, the top chain at tt; every block laid out, DRC- and LVS-checked; the
op-amp's extracted benches at the three conditions and the ladder's extracted code sweep at tt),
then pytest, whose tests read that run (`build/ci/results.json` and the layouts) and plant their
faults; it ends with the fault gate and where the time went (wall time, ngspice CPU-seconds per
block and stage, the ten slowest runs). `JOBS=N make test` sets the parallel runs (default: the
cores the process may use).

How long they take here (2026-12-16, this 8-core Xeon virtual machine, Debian 13): a clean
clone with an empty HOME on two cores, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`
(JOBS=2), took **10.7 to 15.4 minutes** over three runs, set-up included (`make test` itself
9.9 to 14.3 minutes, 16.2 to 22.2 CPU-minutes of tool runs: the same runs, the machine's speed
varied; 173 tests passed and every planted fault was caught in the last). The longest single run
is the ladder's extracted code sweep at tt, 151 to 239 s. With all 8 cores (JOBS=8) it took 5.1 and
7.4 minutes in two runs (4.5 and 6.5 for `make test`). The budget is 60 minutes (the brief), 45 by design.
`make` (the full sweep: 45 corner conditions and 40 Monte Carlo seeds for every block, sign-off
at every corner) has not been timed end to end.

## What it produces

- `build/results.json` — every measurement, one row each (see below); `oxladder check` judges it.
- `build/sim/<block>/<stage>/<bench>/<condition>/` — each filled deck, its netlists, the kit
  library section it loaded and the ngspice log (a run with planted faults: `<condition>+<faults>`).
- `build/ci/` — `make test`'s run: `results.json`, `run.txt` (its progress and check table),
  `runs.jsonl` (one line per tool run: CPU and wall seconds), `sim/` and `layout/`.
- `build/gmid/` — gm/ID tables; `docs/gmid.png` their curves.
- `docs/limits.md` — the first milestone: every brief row, its hand-analysis figure, the decision
  and the reason (no brief limit was revised).
- `docs/datasheet.md` — written by `make` (`oxladder report`; the committed copy is the
  short-form run of every block with sign-off made on ef7d043, 2026-12-16: its inputs table
  says so): per block one table with the brief's figure, the limit, schematic typical / worst
  corner / Monte Carlo mean and 3 sigma, extracted typical / worst, margin and status; failing
  or unmeasured rows are shown in red words.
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
`swing_vpp`, `load_pf`, `corners`, `form`, `mc_seeds`, and `plan`: per block, the `conditions`
its schematic benches run at, `pex` (`all`, `none` or a list of benches re-run on its
extraction) and `pex_conditions`; `tests/cases/ci_short.yaml` is the plan `make test` runs).
Bad input gets a one-line error, exit code 2 (3 for a missing tool), and leaves `build/` as it
was.

Runs end on counts, not on the clock: ngspice's iteration and stepping limits are written into
every deck, transients have a fixed maximum step, and the code, sample and corner counts come
from the inputs. Each tool has only a hang guard (`oxladder/guards.py`) far above its measured
time; a run that hits one is reported as a tool fault with its command, never as a figure.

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
- `oxladder timing [--log build/ci/runs.jsonl]` — where a run's time went (the runs logged to
  `$OXLADDER_RUNLOG`).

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
  run ngspice in parallel with progress, parse `RESULT` lines, judge against the table. The
  runner loads one section of the kit's combined library (`runner.kit_section`: the kit's own
  includes, made absolute; 0.3 s against 5.3 s for `.lib sky130.lib.spice tt`, same figures),
  gives each ngspice one thread (`set num_threads=1`) and each run a folder of its own.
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
netlist in the same benches (stage `pex`). `docs/datasheet.md` is the short-form run of every
block with sign-off made on ef7d043 (2026-12-16; 251 of 254 rows pass, every schematic and
layout figure the same as the earlier run on d89fab8 to the digits it prints). `make`
(the full sweep with sign-off at every corner) has **not** been run end to end; the full form
was run at schematic level for every block except the top (below).

- **Area: passes, 0.1425 mm2** (`top.area`, limit 0.15 mm2, the brief's figure; it was 0.2122
  before the area work, 0.2440 earlier). Outline 398.1 x 357.9 um. Block cells (Magic bbox):
  op-amp 140.4 x 145.8 um (0.0205 mm2, was 0.0441), bandgap 287.9 x 169.3 (0.0487, was
  0.0539), ladder 197.4 x 165.2 (0.0326, was 0.0491), glue 102.2 x 162.1 (0.0166, was 0.0351),
  bias 40 x 118 (0.0048). What moved (docs/signoff.md has each floorplan):
  - op-amp: the two 100 kohm CM sense resistors (one 107 um res_high_po_0p35 each, which set a
    119 um row) are 8 series segments each (`opamp/hand.py` RS_SEG, same 100 kohm counting each
    segment's head), laid as snakes; bias nfets flank the input pair outside its ring; rows merged.
  - bandgap: every resistor chain in one block beside the pnp array, MOS rows at that band's
    width, MIM array over the rows; output filter RF 2 -> 1 Mohm with CF 7 -> 13 units (the same
    (RF + R3) CF = 27.4 us, `bandgap/hand.py`; measured at the short form only).
  - ladder: shared bus heights for the switch legs and leg channels, inverters at the ends of
    the switch row, tighter (rule-minimum) bus and track pitches; resistor row unchanged.
  - glue: its MIMs as an array over its rows; top rings 0.5 um apart, channel tracks with
    disjoint spans share a row, floorplan chosen on the whole outline.
- **Op-amp, schematic (the design on main):** every row passes at the short-form corners and
  the 8-seed MC. The full form (45 corners + 40-seed MC, schematic) has **10 failing
  rows**: PSRR(vdd) at six 1.62 V corners (worst sf_m40C_1v62 41.0 dB, limit 60), PSRR(vss) at
  sf_m40C_1v62 (52.8 dB), and saturation at ss_125C_1v8/1v98 (m2) and sf_m40C_1v62 (CMFB pair).
  The fix (vbnc from a replica of the NMOS cascode on a resistor, stage-1 PMOS loads and CMFB
  diodes at L 0.5, Cc from 1.5 x 50 MHz, and a port-only CMFB stability bench `cmstep`, row
  `opamp.cmfb_pm_port` >= 47 deg, that runs on the extraction) is in the history but **not on
  main**: commit 817d545 (the fix merged onto the compact layout), recorded by commit 18b72e4 with
  the tree unchanged. With it all 813 measured op-amp schematic rows pass at the 45 full-form corners
  (thinnest PSRR(vss) 60.77 dB at fs_125C_1v98, PSRR(vdd) 61.52 dB at sf_m40C_1v62, UGB 53.63
  MHz at sf_125C_1v62). It stays off main because its `cmfb_pm_port` row **fails after
  extraction**: 44.39 / 42.83 / 47.58 deg at tt / ss_125C_1v62 / ff_m40C_1v98 on the present
  compact layout (45.09 / 43.44 / 48.30 on the old one), against 47. Where the ~8 deg go and
  what each measured lever breaks is in docs/signoff.md ("The CMFB loop after extraction").
  The DAC settling regression once blamed on this fix was a **bench bug**, now fixed
  on main: the DAC step deck's two op-amp copies shared one 20 uA ibias source, so each buffer
  ran at 10 uA (main's op-amp: 136 ns -> 130.5 ns at tt with one source each; the fixed op-amp:
  232 ns -> 130.3 ns). `tests/test_dac.py` fails on a shared source.
- **Op-amp, extracted (compact layout):** DRC (Magic, KLayout) and LVS clean, ring closed.
  Every re-run row passes at the three corners (datasheet): UGB 68.9 / 53.0 / 85.5 MHz, PM 70.1 / 67.1 / 71.2 deg,
  gain margin 13.5 / 15.9 / 11.2 dB, PSRR(vss) 66.5 / 63.4 / 66.7 dB (the thinnest: the pair tail's vss return shares
  the m5 row's bus). The op and cmloop benches cannot run on the extraction
  (`blocks/opamp/signoff.py`), so on main the CMFB loop's stability after layout is not shown;
  the `cmstep` bench of the fix above says it is below its limit there.
- **Bandgap:** every schematic row passes at all 45 full-form corners and the 40-seed MC with
  the old output filter (RF 2 Mohm, CF 7 units); the present RF 1 Mohm / CF 13
  units was run at the short form only (every row passes at sch and pex: datasheet).
- **Bias:** at the full form (schematic) every current row passes; the op-amp run
  from the bias starts at every corner since its bench ramps the supply over 100 us.
- **DAC (ladder + buffer, ideal references):** passes every row at the full form (schematic,
  45 corners, 40 seeds) and at the short form; extracted (re-packed ladder, datasheet
  run on ef7d043): tt / ss_125C_1v62 / ff_m40C_1v98 INL 0.231 / 0.233 / **none** LSB, DNL 0.123
  / 0.167 / **none** LSB, full-scale settling 131 / 142 / 125 ns, major carry 61 / 64 / 59 ns,
  noise 112 / 133 / 98 uVrms. The ladder's extracted code sweep now runs on ngspice's sparse solver
  (KLU needed gmin stepping at nearly every code: 676 s against 206 s at tt, and gave no figure
  at ss); at ff_m40C_1v98 it hit the 1350 s ngspice hang guard, so dac.inl, dac.dnl and
  dac.monotonic at ff pex are ERROR rows (tool fault) in docs/datasheet.md. KLU gives ff in 658 s
  (INL 0.224 / DNL 0.099 LSB), but not ss: no solver converges everywhere yet (docs/signoff.md).
  Magic's R+C extraction of the same ladder layout differs a little from run to run (device
  order, total R within 10 ohm of 3.7 Mohm): the tt INL read 0.2258, 0.2270 and 0.2310 LSB on
  three extractions. Ladder layout DRC/LVS clean, ring and shield pass,
  `tests/test_signoff_dac.py` (tt extracted INL/DNL, the leg_2r_open fault re-simulated) passes.
- **Top (bandgap, bias, per-rail reference drivers, ladder, output buffer):** passes every top
  row at the three short-form corners (INL, DNL, settling, noise; datasheet). The full sweep and
  MC of the chain have not been run. The code sweep is a staircase (each code held 1 us,
  `static_drift_lsb` proves the samples settled), not the DC sweep the brief asks for:
  ngspice's Newton does not converge on the chain (header of
  `blocks/top/benches/codesweep.spice`). The deck errors unless the bandgap sits within
  1.0-1.4 V at every code (test: start-up leg removed).
- **Top layout:** placed and routed from the tool's Magic Tcl (docs/signoff.md): Magic and
  KLayout full DRC 0, netgen LVS against the top generator's Circuit (blocks as sub-circuits)
  matches uniquely with pins and properties; planted net_short, route_open (LVS) and
  spacing_cut (DRC) are caught. Top extraction (`--form full` only, step bench at the three
  short-form conditions): the flattened **R+C** netlist with every wiring resistor below 1 ohm
  shorted (`pex.reduce_rc`; 27.6 k R -> 24.8 k R). Measured on the glue-area layout (before the
  op-amp, bandgap and ladder cells shrank; not re-run after): full-scale settling 133.7 / 147.4
  / 126.9 ns (schematic 134.2 / 148.9 / 126.4), major carry 62.2 / 63.8 / 60.9 ns, carry glitch
  1147 pV.s at tt (485), full-scale value 0.975 V at tt (0.989: the wiring resistance costs
  about 1.4 % of gain, judged by no row); 447-890 CPU-s a condition. The top's noise bench is
  not re-run extracted.
