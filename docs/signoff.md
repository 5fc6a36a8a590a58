# Layout and sign-off layer (`oxladder/signoff/`)

Nothing is drawn by hand: a block's layout writer builds Magic Tcl through
`oxladder.signoff.magic.Cell`, devices come from the kit's generators
(`magic::gencell_create`), and the checks below judge the result.

| module | what it does |
|---|---|
| `magic.py` | Tcl writer (devices, paint, vias, tap guard ring, labels/ports), `probe()` learns each generated device's geometry from its saved `.mag` (handles Magic's `magscale`), `run_magic()` runs batch Magic and fails on a Tcl error or an unwritable file. Saves `.mag` only for our cells (kit cells, e.g. the fixed pnp, are skipped, never `writeall`). |
| `place.py` | rows of kit devices (nfet/pfet with or without their own tap ring, res_high_po, cap_mim_m3_1), routed in two metals: metal1 stubs to metal2 buses above/below each row, one metal1 column per net at the right. Rows can be centred on an axis for symmetric placement. |
| `drc.py` | Magic `drc(full)` counted with `drc listall why`; KLayout `sky130A_mr.drc` with feol=1 beol=1 offgrid=1, counted from the lyrdb. A run that fails or writes no report is a failure, never a pass. |
| `lvs.py` | `extract path` into the build dir, `ext2spice lvs`; netgen with the kit setup; judged on the last `Final result`, "property errors", `**Mismatch**` and the JSON's badnets/badelements/properties, never on the exit code; a missing file fails. |
| `pex.py` | flattened R+C extraction (kit-notes recipe) wrapped in a subckt with the schematic's name and port order; `as_pex(bench, {file: text})` gives the same runner Bench at stage `pex`. |
| `rings.py` | KLayout checks: a closed p-tap ring (a hole in the merged tap) holding every gate of a region; a shield net's metal3 covering the metal1/metal2 of named nets (nets traced by KLayout's extractor from the labels). |
| `render.py` | PNG of a GDS with KLayout in batch. |

Density and fill are not checked on blocks (only meaningful on a finished tile): left to the top.

Layouts so far: `oxladder/blocks/opamp/layout_pair.py` (input pair, cross-coupled quad, dummies,
ring, grounded metal3 shield; `docs/opamp_pair_layout.png`) and `oxladder/blocks/opamp/layout.py`
(the whole op-amp from the generator's Circuit; `docs/opamp_layout.png`), and
`oxladder/blocks/dac/layout.py` (the R-2R ladder: 55 res_high_po units in one common-centroid row
inside a p-tap ring, P and N units interleaved on one centroid and placed in chain order so each
node's units sit within two places of each other, joined by short wide metal2 straps; bit switches
in the same chain order below, each leg reached by an equal metal3/metal4 route; refp/refn fed by
metal3 plates over the switch rows; grounded metal3 shield over outp/outn; `docs/dac_layout.png`;
`check_ring(..., group="66/13")` checks the ring around the resistors). The first routing, with
long 0.32 um metal2 reference and leg buses, extracted to INL 2.87 / DNL 1.41 LSB: the shared
reference feed carried a code-dependent current. Re-routed, the R+C extraction gives INL 0.08 /
DNL 0.16 LSB at tt (0.10 / 0.20 at ss_125C_1v62, 0.07 / 0.13 at ff_m40C_1v98); area 0.0536 mm2.
Re-packed (2026-12-16): 197.4 x 165.2 um, 0.0326 mm2 (was 211.9 x 231.7,
0.0491): leg buses of a switch row share one height, interval-coloured leg channels (5 heights
for 18 nets), inverters at the ends of the switch nfet row, inner join columns under the ring's
span. Its R+C extraction at tt (`oxladder run --blocks dac --form short`): INL 0.227 / DNL 0.119
LSB, monotonic, full-scale settling 134.5 ns, carry 74.8 ns. The ff_m40C_1v98 codesweep on the
R+C extraction did not give a figure: on this layout the dc sweep stopped at code 29 (source
stepping failed, singular matrix); the old layout's extraction ran past ngspice's 1800 s limit
on the loaded machine.
Solver (measured 2026-12-16, one thread, the code sweep on this R+C extraction, 9.2 k R and
6.9 k C): with KLU every code needs dynamic gmin stepping (249 of 256 at tt, 256 at ff) and the
sweep takes 676 s at tt and 658 s at ff_m40C_1v98 (INL 0.224 / DNL 0.099 LSB), and had not
finished after 20 minutes at ss_125C_1v62; with ngspice's default sparse solver it needs none at
tt (206 s, the same INL / DNL to six digits, 0.226997 / 0.119828 LSB) and converges at
ss_125C_1v62 in 191 s (INL 0.230 / DNL 0.164 LSB), but had not finished after 20 minutes at
ff_m40C_1v98. The transient step is the other way round: 168 s at tt with KLU (full-scale
settling 131.2 ns), not finished after 10 minutes with the sparse solver. So the ladder's
extracted code sweep runs on the sparse solver and its step and noise benches as before
(`blocks/dac/signoff.py`, PEX_SPARSE); no solver gives the code sweep at every condition yet.
Tests: `tests/test_signoff.py`, `tests/test_signoff_opamp.py`, `tests/test_signoff_dac.py`.

### The op-amp after extraction (2026-12-16)

Extracted (R+C, stage `pex`) at the short form, every op-amp row passes; schematic in brackets:

| row | tt_27C_1v8 | ss_125C_1v62 | ff_m40C_1v98 | limit |
|---|---|---|---|---|
| UGB | 69.3 (67.4) MHz | 52.5 (52.7) MHz | 87.6 (82.1) MHz | >= 50 |
| PM | 70.8 (76.7) deg | 68.2 (72.5) deg | 70.9 (79.7) deg | >= 60 |
| gain margin | 13.0 (16.2) dB | 15.3 (18.7) dB | 10.7 (13.5) dB | >= 10 |
| PSRR vdd / vss | 70.0 / 70.7 dB | 65.5 / 65.7 dB | 71.6 / 71.9 dB | >= 60 |

(DC gain 95.4-102.2 dB, swing 2.60-3.16 Vpp, power 1.23-1.52 mW, noise 8.6-12.4 nV/rtHz,
CMRR >= 74.8 dB, slew >= 40.4 V/us, offset < 8 uV, vocm error < 2.5 mV.)  Before: PM 53.1-59.5 deg,
UGB 46.2 MHz and PSRR 56.9 / 59.3 dB at ss_125C_1v62. Two causes, neither the parasitic C:

- **Rz.** It was drawn as one res_high_po_1p41 with `m=2`. The kit's resistor subckt ignores `m`
  (measured: m=2 and m=1 give the same 984 ohm), so the schematic simulated 984 ohm and the layout
  drew two resistors, 492 ohm. The extraction with every R and C removed still gave PM 56.8 deg at
  ss_125C_1v62; with the two layout resistors drawn as separate instances, so did the schematic.
  Rz is now one resistor per side, and `Circuit.res` refuses `m != 1`. Its value (Rz*gm2 = 2.25, 852
  ohm) comes from an Rz sweep in the extracted loopgain bench (`hand.py`, RZ_GM2): the ss UGB wants
  it larger, the ff gain margin smaller. **Both margins are thin**: +2.5 MHz at ss, +0.7 dB at ff.
- **Supply resistance.** The router's 0.32 um metal2 buses and metal1 columns, and the ~100 um of
  metal1 column between the vss pin and the highest vss bus, put 60 mV (vss) and 41 mV (vdd) of IR
  drop into the extracted block at ss_125C_1v62. The common impedance cost 9-16 dB of PSRR. `layout.py` now puts
  a 0.6 um metal3 strap on every vss/vdd bus and a metal4 strap on each of the two columns, running up to
  the pin.

The largest extracted parasitics are about 300 fF on each output (the two MIM bottom plates, about
70 fF each, sit on the output, the low-impedance node), about 130 fF on each z node (the MIM top
plates), and 95 / 137 fF on o1b / o1a (o1a's route to the right-hand column is longer).

MOS with several fingers and a short L (below the kit's `min_allc`): the kit generator forces
alternating top/bottom gate contacts whatever `topc`/`botc` say. `place.py` then joins all the
fingers with a poly bar at the bottom contact row, straps the top pads in metal1, and lifts each
source/drain strip over the top pads on a metal2 hop (via1 on the strip, via1 above the pads).

### The op-amp floor plan after the area work (2026-12-16)

140.4 x 145.8 um, 0.0205 mm2 (cell bbox; it was 178.9 x 246.5, 0.0441). The 100 kohm CM sense
resistors were one 107 um res_high_po_0p35 each and set a 119 um row; they are now 8 series
segments of l=12.42 um (hand.py RS_SEG: 8 x (963 + 325 l / 0.35) ohm = 100 kohm), laid as a
snake whose inner nodes are single metal1 straps between neighbouring pads (no bus, no column),
beside csa/csb and the m6 row. The bias nfets flank the input pair outside its ring (no full-width
bias row), the two upper pfet rows are one, and the pair tail mt sits in the m5/mc1 row.
Do not put a device that shares a net with the pair (other than vss) in the pair's flanks: mt
there put the 120 uA tail current on one pair row's tail bus only, and the extracted offset went
to -106 uV and CMRR to 70.2 dB at ff_m40C_1v98. Extracted at the short form, against the old
layout re-extracted in the same run set (tt / ss_125C_1v62 / ff_m40C_1v98): every row passes;
offset 42 / 46 / 36 uV (3 / 7 / -4), CMRR 84.8 / 93.5 / 72.9 dB (87.6 / 100.5 / 74.8), PSRR(vss)
66.5 / 63.4 / 66.7 dB (70.8 / 65.8 / 72.0), PSRR(vdd) 74.8 / 69.6 / 77.1 dB (70.0 / 65.5 / 71.6),
vocm error 3.3 / 3.0 / 3.7 mV (2.1 / 1.8 / 2.4); UGB, PM, gain margin, noise and swing within
4 % of the old layout. mt now shares the m5 row's vss return (PSRR(vss) at ss is 3.4 dB inside
its limit).

### The CMFB loop after extraction (2026-12-16, an op-amp revision that was not adopted)

This measures an op-amp revision that was tried and not adopted (the NMOS cascode bias from a
replica leg, stage-1 loads and CMFB diodes at L 0.5, Cc from 1.5 x 50 MHz, and a port-only CMFB
stability bench `cmstep`, which the adopted design does not have). On the present compact
layout its extracted row reads 44.39 / 42.83 / 47.58 deg at tt / ss_125C_1v62 / ff_m40C_1v98.
The adopted design's CMFB loop is not measured on the extraction at all: the unmet list carries
`opamp.cmfb_pm` at stage pex.

That revision's row `opamp.cmfb_pm_port` (bench `cmstep`, >= 47 deg: a proxy held below the 60
deg docs/limits.md set for the CMFB loop, so it is not in the spec table) was its only CMFB
stability figure that ran on the extraction. Short form with sign-off (`oxladder run --blocks opamp --form short`), tt /
ss_125C_1v62 / ff_m40C_1v98: schematic 52.87 / 50.93 / 56.44 deg, extracted 44.30 / 42.73 /
47.47 before, **45.09 / 43.44 / 48.30** now (still failing at tt and ss). Where the ~8 deg go:

- **About half is the real loop.** The extraction split by hand at mc1's 16 gate fingers (the
  cm_probe cut of `cmloop`) gives a probe CM phase margin of 59.6 deg at ss_125C_1v62 against
  63.7 in the schematic. Lumped copies of the extracted node capacitances in the schematic
  (tt, 100 fF each unless given) cost: cms 3.1 deg, y1a+y1b 1.3, o1a+o1b 0.7, 300 fF on each
  output 1.0, 50 fF on vcmfb 0.4, za/zb, ctail and cd2 < 0.1. All of them together read 46.0
  deg (extraction 44.3): no single node.
- **The rest is the bench's own offset.** cmstep injects at mc2 (vcm), past the sense node;
  cms is a capacitive divider at HF (2 Cs = 0.8 pF against mc1's gate and the wiring), and
  the loss of that ratio widens cmstep's offset from the probe figure: 12.8-14.2 deg in the
  schematic, 16.1 deg extracted at ss_125C_1v62. The extraction put 107 fF on cms, 62 fF of it
  the two sense MIMs' bottom plates; those now sit on the outputs (92 fF left on cms, +0.7
  deg). With every cms parasitic capacitor deleted from the extraction the row still reads
  46.0 deg at ss_125C_1v62, so the cms wiring alone cannot close it.
- Measured and not taken (each fixes the row and breaks another): Cs 17 / 20 um (extracted
  ss 46.3 / 48.0 deg, but 20 um gives DM UGB 51.4 MHz and PM 60.9 deg there);
  mc1/mc2 at L 0.5 with the gm/ID that keeps VGS = VGS(m1) (schematic cmstep ss 55.6 deg, but
  PSRR(vdd) 59.5 dB at sf_m40C_1v62); L 0.7 (53.6 deg; PSRR(vss) ss 62.2 dB from 67.1);
  stage-1 loads and CMFB diodes at L 0.35 (53.2 deg; PSRR(vss) 60.5 dB at sf_m40C_1v62);
  I_CMFB 180 uA (probe 66.1 deg, but cmstep 49.6: the wider mc1 loads cms more).

## The sign-off stage of the flow (`oxladder/signoff/stage.py`, `flow.signoff`)

`oxladder run` (and so `make`) ends with the sign-off stage; `--no-signoff` skips it. A block takes
part by offering `oxladder/blocks/<block>/signoff.py` with `view(outdir, inputs, faults) -> View`:
it builds the layout with the block's own writer and names the cell, the LVS circuit, the rings
and shields to check, and the schematic sub-circuit the extraction stands in for. The stage knows
nothing else of the block. Per block it writes rows of bench `layout`, stage `layout`, into
`results.json`: `drc_magic_errors`, `drc_klayout_errors`, `lvs_errors`, `ring_closed`,
`shield_ok`, `area_mm2`. The spec table holds each against zero errors / closed / covered.
It then extracts the cell (flattened R+C) and removes the schematic definition of that
sub-circuit from each bench netlist. The extracted one goes in its place, so the rest of the
bench stays schematic (the DAC benches keep their schematic op-amp buffer). The block's benches
then re-run at this run's corners at stage `pex`: the short form in `make test`, every corner in
`make`. Monte Carlo is not re-run on the extraction. A layout that cannot be built, checked or
extracted gives error rows, never a silent pass (`tests/test_signoff_stage.py`).

Benches not re-run after extraction, and why:
- op-amp `op`: its device checks address schematic instance names that the flattened extraction renames.
- op-amp `cmloop`: it needs the CM loop broken at a port the layout does not have.
- every block's Monte Carlo.

## The top level (`oxladder/blocks/top/layout.py`, `signoff.py`)

The top cell holds one sub-cell per block instance of the top generator's Circuit (bandgap,
bias, the ladder and the output op-amp of the DAC wrapper) plus a "glue" cell with every kit
device the top generator and the DAC wrapper draw outside the blocks (reference drivers, filter,
string, Rin/Rf/Cf). The glue cell puts its tap-free resistor chains (filter, Rin, Rf) in one
block at the left, joined locally like the bandgap's, the vcm string's tap-free runs in a small
block of their own, every other device in rows beside them (tallest first), and its 9 MIM units
as an array laid OVER all of that (the rows and resistor blocks route in li/metal1/metal2 only):
one net pair per group, at most two groups stacked in a column, the lower group's plates taken
up through metal4 lines in the gaps beside its column; metal3 buses above the array end in via
stacks at its left, so the array may also cover the join columns (0.5 um pitch). 102 x 162 um,
0.0166 mm2 at the default 60 um band (it was 143 x 244, 0.0351, with the MIMs in rows above the
devices, and 207.5 x 245.5, 0.0510, in rows by kind). The top builds the glue at whichever band
width of `GLUE_BAND_CHOICES` (60-120 um: 102 x 162 to 156 x 124 um, each checked DRC/LVS clean)
gives the smallest outline with the other cells, placed without Magic to judge; `floorplan()`
judges each shelf split by the whole outline (channel and rings included). Placement is two shelves with one routing channel between them: the
lower shelf stands upright with its tops on the channel, the upper shelf is turned upside down,
so every block's pins, all on its top edge, face the channel. Every block writer puts each port
on its top edge (metal1 column ends; the ladder's refp/refn are metal5 straps straight from their
reference plates, so the reference current enters at the plates as before).

Routing comes from the generator's Circuit (`instance_nets()`): one metal3 track per net in the
channel, metal2 drops from the pins (via1 at the pin, via2 at the track). A drop coming up from the
lower shelf and one coming down from the upper shelf at nearly the same x would overlap, so the
tracks are ordered by that vertical constraint (`_track_order`; a cycle is an error); narrow
tracks whose spans lie apart share a row under the same constraints (outp/outn and the wide nets
keep rows of their own: the net_short fault runs along theirs). vdd and
vss get 1.5 um tracks from ring to ring with via3 arrays into the metal4 rings (vss outer, vdd
inner; 1 um wide, 0.5 um apart and from the blocks); refp/refn 1.5 um tracks. The code bits end in labelled metal2 stubs, outp/outn are
labelled ports on their tracks, and every other track carries its net's name. Two drops of one net
that land on its track a little apart (the bandgap's and the bias block's supply pins now sit
0.4 um apart) get one metal2 bar over both via2 pads, or their pads leave sub-0.14 um
notches (met2.2); the writer refuses if another net's drop crosses the track between them.

LVS compares the top, hierarchically, with `lvs_circuit()`: the top generator's Circuit with each
block's sub-circuit replaced by the circuit that block's own LVS uses (the ladder's adds its
layout-only centre dummy, all pins on vss). netgen matches the four blocks as sub-circuits and
flattens the two cells that exist on one side only (the schematic's DAC wrapper, the layout's glue
cell) into the top. Planted faults: `net_short` (outp and outn tracks joined by metal2: LVS fails),
`route_open` (the bias block's ibg pin left off its track: LVS fails), `spacing_cut` (metal4
0.1 um from the vss ring: both DRCs fail); tests/test_signoff_top.py holds each, and the fault gate
lists them. Density and fill are not checked on the top either: it is not a finished tile.

Extraction of the top (`--form full` only): the step bench re-runs on the flattened R+C
extraction (devices, wiring resistance and capacitance; 27.6 k R, 12.4 k C, about 8 s to
extract) after `pex.reduce_rc` shorts every wiring resistor below `R_MIN` = 1 ohm (2.8 k of
them: vias, contacts, short metal pieces; a resistor between two ports stays) and sums the
parallel capacitors: 24.8 k R, 10.0 k C. Conditions: tt_27C_1v8, ss_125C_1v62 and
ff_m40C_1v98 (`PexTarget.conditions`); rows at stage `pex`. The choice of `R_MIN`, measured
at tt (step bench; 2026-12-16: the extraction `pex.extract_pex` writes,
reduced by `pex.reduce_rc`, put in the bench by `stage.pex_jobs` and run by `runner.run_all`,
the path `flow.signoff` takes; FS settling / carry settling / carry glitch / FS final value):

| netlist | FS ns | carry ns | glitch pV.s | FS final V | CPU s |
|---|---|---|---|---|---|
| schematic | 134.24 | 43.42 | 485.2 | 0.98890 | 26 |
| R+C, R < 0.1 ohm shorted (0.4 k) | 133.82 | 62.28 | 1153.8 | 0.97484 | 441 |
| R+C, R < 1 ohm shorted (2.8 k), the flow's | 133.66 | 62.23 | 1147.4 | 0.97495 | 447 |
| R+C, R < 10 ohm shorted (7.8 k) | 133.69 | 61.19 | 1102.8 | 0.97893 | 377 |

The unreduced netlist (0 ohm) was still running after 11.8 CPU-minutes and was stopped (on
an earlier layout it failed its transient operating point, "timestep too small", under KLU).
Between 0.1 and 1 ohm the cost is the same; the 1-ohm netlist keeps a margin from the
unreduced one's failure. At 10 ohm the full-scale value moves 4 mV (about half an LSB) and the glitch 4 %: too coarse.
At 1 ohm every figure is within 0.2 ns, 0.6 % and 0.12 mV of the 0.1 ohm netlist. At the corners (R+C at 1 ohm, schematic in brackets; the same runs):

| condition | FS ns | carry ns | glitch pV.s | FS final V | out CM err mV | CPU s |
|---|---|---|---|---|---|---|
| tt_27C_1v8 | 133.66 (134.24) | 62.23 (43.42) | 1147 (485) | 0.9750 (0.9889) | 4.8 (0.006) | 447 |
| ss_125C_1v62 | 147.40 (148.86) | 63.78 (48.62) | 1150 (542) | 0.9690 (0.9825) | 10.6 (5.8) | 584 |
| ff_m40C_1v98 | 126.93 (126.38) | 60.88 (41.25) | 1101 (463) | 0.9755 (0.9894) | 3.9 (0.7) | 890 |

Every settling row passes its 200 ns limit. The wiring
resistance itself costs about 14 mV of full scale (0.989 -> 0.975 V, a gain error of about 1.4 %;
no spec row judges it) and slows the major carry (43 -> 62 ns) with more than twice the glitch;
full-scale settling is unchanged. The noise benches are not re-run on it (.noise has no KLU in
ngspice 45, and on the unreduced netlist they ran past 30 minutes, 2026-12-16); nor the code
sweep (hours). A hierarchical alternative (the top's own wiring extracted with each block
replaced by its own signed-off R+C netlist) simulates as many elements and misses the coupling
between block edges and channel tracks, so it was not pursued. The short form has no top
extraction at stage pex; `tests/test_signoff_top.py` extracts and reduces it (seconds) without
simulating it. To repeat the figures at tt only: `flow.signoff(Inputs(form="full",
corners=("tt",)).validate(), Path("build"), ["top"], Path("build/results.json"),
pex_benches=("step",))` (layout, DRC, LVS, extraction, then the step bench at tt_27C_1v8).
Run so on 2026-12-16 (27598 R, 12431 C -> 24793 R, 9973 C): settle_fs 133.64 ns, carry
62.17 ns, glitch 1143 pV.s, FS final 0.9742 V, rows at stage pex, both settling rows pass.
