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

### The CMFB loop after extraction (2026-12-16, branch h_opfix)

Row `opamp.cmfb_pm_port` (bench `cmstep`, >= 47 deg) is the only CMFB stability figure that runs
on the extraction. Short form with sign-off (`oxladder run --blocks opamp --form short`), tt /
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
- op-amp `cmloop`: it needs the CM loop broken at a port the layout does not have. Its
  port-only stand-in `cmstep` (loop gain from the vcm -> output-CM transfer, row
  `opamp.cmfb_pm_port`) does run on the extraction.
- every block's Monte Carlo.

## The top level (`oxladder/blocks/top/layout.py`, `signoff.py`)

The top cell holds one sub-cell per block instance of the top generator's Circuit (bandgap,
bias, the ladder and the output op-amp of the DAC wrapper) plus a "glue" cell with every kit
device the top generator and the DAC wrapper draw outside the blocks (reference drivers, filter,
string, Rin/Rf/Cf). The glue cell puts its tap-free resistor chains (filter, Rin, Rf) in one
block at the left, joined locally like the bandgap's, every other device in rows beside it
(tallest first, 90 um wide), and its MIMs in rows above: 143 x 244 um, 0.0351 mm2 (it was
207.5 x 245.5, 0.0510, in rows by kind). Placement is two shelves with one routing channel between them: the
lower shelf stands upright with its tops on the channel, the upper shelf is turned upside down,
so every block's pins, all on its top edge, face the channel. Every block writer puts each port
on its top edge (metal1 column ends; the ladder's refp/refn are metal5 straps straight from their
reference plates, so the reference current enters at the plates as before).

Routing comes from the generator's Circuit (`instance_nets()`): one metal3 track per net in the
channel, metal2 drops from the pins (via1 at the pin, via2 at the track). A drop coming up from the
lower shelf and one coming down from the upper shelf at nearly the same x would overlap, so the
tracks are ordered by that vertical constraint (`_track_order`; a cycle is an error). vdd and
vss get 1.5 um tracks from ring to ring with via3 arrays into the metal4 rings (vss outer, vdd
inner); refp/refn 1.5 um tracks. The code bits end in labelled metal2 stubs, outp/outn are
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

Extraction of the top: the flattened R+C netlist (27.6 k resistors, 12.4 k capacitors) did not
simulate (the step bench's transient operating point failed under KLU and ran past 30 minutes
without it; the noise bench ran past 30 minutes). `--form full` therefore re-runs the step bench,
at typical only (`PexTarget.typical_only`), on a C-only extraction (`PexTarget.resistance=False`:
devices and wiring capacitance, no wiring resistance), which checks the dynamics the routing
loads; static INL/DNL would not change without resistance, so the code sweep is not re-run. The
short form has no top extraction (about 11 CPU-minutes).
