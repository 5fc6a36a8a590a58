# Limits: the first milestone

This file holds the first milestone the specification asks for: every limit in
`oxladder/spec/spec.yaml`, the figure the hand analysis gives for it, the decision (confirmed,
or the figure a designer row sets), and the engineering reason. It also settles the
definitions the specification leaves open. **Limits never change.** Every specification row
carries the specification's figure (a window the specification gives only in words, such as
"near 1.2 V", is the one set here); every designer row carries the limit set here. The spec
loader (`oxladder/spec/__init__.py`) refuses a specification row whose limit differs from its
figure, and `tests/test_specification.py` holds the table to the specification's text and to
the tables below.

Where the numbers come from. Run `oxladder hand` (or `make`) to print them:

- `oxladder/gmid.py`: gm/ID tables from ngspice DC sweeps of nfet_01v8 and pfet_01v8
  (L = 0.15, 0.18, 0.25, 0.5, 1, 2 and 4 um, |VDS| = 0.9 V, corners tt ss ff sf fs, 27 C).
  They are written to `build/gmid/<corner>.json`, with a plot in `docs/gmid.png`.
- `oxladder/hand/kit.py`: kit figures measured once in ngspice and cached in `build/hand/`:
  - res_high_po pair mismatch, and nfet and pfet threshold mismatch, from a 100-seed
    Monte Carlo at tt_mm using the single-load loop;
  - gate-referred noise of single devices at 60 uA (.noise, 1 kHz to 1 GHz);
  - pnp_05v5 Vbe(T) from -40 to 125 C.
- `oxladder/hand/opamp_first_cut.py`, `bandgap.py`, `ladder.py`, `area.py`: the first cuts.
  The blocks' own `oxladder/blocks/*/hand.py` are printed first, and they own the
  final sizes.

Measured kit figures used below (tt, 27 C):

| figure | value | source |
|---|---|---|
| res_high_po unit mismatch (one resistor) | 0.149 % for 2p85, l=100 (11.5 kohm); A_R = 2.5 %·um (2p85, 5p73) and 3.1 %·um (1p41) | kit MC, 100 seeds |
| nfet / pfet threshold mismatch | A_VT = 3.3 mV·um (nfet), 6.2-6.4 mV·um (pfet), where sigma(one device) = A_VT / sqrt(WL) | kit MC |
| nfet gate noise, 60 uA | 7.6 nV/rtHz at 1 MHz (80/1), 15.9 (20/0.5), 6.1 (160/1); flicker K ≈ 2.3e-9 V²·um², gamma ≈ 2.0 | .noise |
| pfet gate noise, 60 uA | 6.8 nV/rtHz (40/2); K ≈ 3.5e-10 V²·um², gamma ≈ 1.0 | .noise |
| pnp W3p40 at 1 uA | Vbe 0.680 V, -1.92 mV/K (matches the kit-notes figures) | dc temp sweep |
| nfet_01v8 Vth (L = 0.5, tt / ss / ff / sf / fs) | 0.628 / 0.645 / 0.612 / 0.597 / 0.660 V | gm/ID tables |

A note on `sf`/`fs` in the combined library: in `sf`, the nfet is the *faster* device
(lower Vth) and the pfet the slower one. `fs` is the other way round. Benches must not
assume that the first letter names the nfet.

## Open definitions, decided

1. **240 uA: per side or total?** It is **per side**. The 120 uA of the first stage is
   the **tail** (60 uA per input device).
   - The reason is the output pole. The second-stage gm at 240 uA and gm/ID ≈ 11 is
     2.6 mS, so p2 = 164 MHz into 2 pF plus 0.25 pF of parasitics. That is 2.5 × the 65 MHz
     design UGB, giving a PM of 78 degrees.
   - At 120 uA per side (240 total), gm2 ≈ 1.3 mS would put p2 near 85 MHz, below 1.5 × UGB,
     and 60 degrees would not be reachable at 50 MHz into 2 pF.
   - Power: 120 + 2 × 240 = 600 uA, plus CMFB 40 uA and bias 40 uA, gives 680 uA. That is
     1.22 mW at 1.8 V, and 1.62 mW at 1.98 V with bias currents 20 % high. The budget of
     1.8 mW / 1.8 V = 1 mA is kept in every case.
2. **Swing.** The differential output swing is the largest differential output voltage
   range, peak to peak and symmetric about the 0.9 V output common mode, over which the
   op-amp's incremental differential open-loop gain stays within 6 dB of its value at zero
   differential output.
   - Bench: unity-gain (β = 0.5, Rin = Rf) DC sweep of the differential input. The open-loop
     gain is read as dVod / dVid(error) at the op-amp's own inputs.
   - Measured at the specification's 1.8 V and at every corner, including 1.62 V. A failure at 1.62 V
     is reported, not excused.
   - A 6 dB drop leaves an open-loop gain of at least 74 dB. The closed-loop static error
     1/(βA) is then below 0.04 %, well inside 0.5 LSB (0.2 % of full scale).
3. **Op-amp noise** is the input-referred **differential** voltage noise density at
   1 MHz, in nV/rtHz:
   - it is the differential output noise divided by the differential open-loop gain, from
     ngspice `.noise` with the source between the two inputs;
   - CMFB and bias are active, and both outputs carry 2 pF.
4. **DAC noise** is the rms of the **differential output that drives the 2 pF loads**
   (buffer outputs), integrated from 1 kHz to 10 MHz. It comes from the `.noise` output
   spectrum, integrated over exactly that band and not over the simulator's full range.
   - It is taken at mid-scale (code 0x80) and at full scale (0xFF), and the row holds the
     larger.
   - In the DAC block bench, the references are the bench's sources. The top-level bench
     adds the bandgap and the bias, and the same limit applies there.
5. **INL / DNL.** These are static, from a DC code sweep (all 2^N codes) of the differential
   output.
   - The LSB is the measured **endpoint** LSB: (V(2^N-1) - V(0)) / (2^N - 1).
   - **Endpoint INL/DNL is held against the limit.** Best-fit (least-squares line) INL/DNL is
     printed beside it for information.
   - Monotonicity is checked in the same sweep.
   - Over 40 MC: the 40 fixed seeds 1..40 use the kit's mismatch section (`tt_mm`). Every
     one of the 40 samples must be within the limit (stat `worst`).
6. **Settling** is measured for the full-scale step in both directions, code 0x00 → 0xFF
   and 0xFF → 0x00. The reported value is the larger of the two.
   - The clock starts when the code input (the switch control) crosses VDD/2.
   - The clock stops at the last time the differential output leaves a band of ±0.5 LSB
     (endpoint LSB, 3.9 mV for 2 Vpp / 8 bit) around its **final value**.
   - The final value is the settled output of the same run, taken 1 us after the edge.
   - The major-carry step 0x7F ↔ 0x80 (row `dac.settling_carry`) uses the same definition.
7. **Reference.** `vref_27c` is the bandgap output at 27 C. Drift uses the **box method**
   over -40..125 C: (Vmax - Vmin) / (V(27 C) × 165 K), in ppm/C.
8. **Area** is the area of the **bounding box of the top-level layout cell**. It holds the
   bandgap, bias, both ladders with dummies and shield, op-amp, CMFB and compensation, with
   all guard rings. Pads and the density/fill tile are excluded.
9. **Power** is VDD × the total op-amp supply current (both stages, CMFB, the op-amp's own
   bias branches) at each corner condition, including 1.98 V. The bandgap and the ladder
   reference current are not op-amp power.
10. **Phase margin / UGB** are measured on the op-amp's differential loop gain with the
    probe (Middlebrook/Tian), in unity-gain feedback with both outputs loaded by 2 pF. This
    is the worst feedback factor. The application buffer (β = 0.5) is then at least as
    stable, provided it adds Cf ≈ Cin across Rf to cancel the input-capacitance pole.

## How the tables below are read

Every row of `oxladder/spec/spec.yaml` stands in exactly one line of the two tables below, with
its limit written as the checker prints it (`>= 80 dB`, `<= 1.8 mW`, `within ±0.5 LSB` for a
symmetric bound, `1.1..1.3 V` for a window, `>= 1 bool` for a yes/no row) and where it is
judged (`every condition`, `typical`, `worst of MC`: every Monte Carlo sample inside,
`|mean| + 3 sigma of MC`). `tests/test_specification.py` parses these tables and holds the spec
table to them, row by row; the loader holds every specification row's limit to the
specification's figure. A line may name several rows that share a limit.

## Specification rows

| row | the specification | limit | judged | hand-analysis figure | decision | reason |
|---|---|---|---|---|---|---|
| `opamp.dc_gain` | DC gain at least 80 dB | >= 80 dB | every condition | 124.7 dB (stage 1 85.8 + stage 2 38.9) at tt in the first cut; the block's table gives 117 dB | **confirmed, 80 dB** | Telescopic cascode (gm/gds 127-407 from the tables) times the CS stage leaves more than 30 dB for corners, 125 C and the gain drop at swing. 80 dB keeps the closed-loop gain error below 0.02 % (0.1 LSB). |
| `opamp.ugb` | unity-gain bandwidth at least 50 MHz into 2 pF | >= 50 MHz | every condition | 65 MHz design (gm1 1.20 mS, Cc 2.94 pF) | **confirmed, 50 MHz** | Designed at 1.3 × 50 MHz so that a 20 % gm1 loss (125 C, bias tolerance) still meets 50. The FS settling (below) needs only 12 MHz. |
| `opamp.phase_margin` | phase margin at least 60 degrees | >= 60 deg | every condition | 78.4 deg at tt. Rz ±20 %: 70.3 / 85.7; gm2 -20 %: 67.7; both: 59.2 | **confirmed, 60 deg** | Rz places the LHP zero on p2 (Rz = (C1C2 + C2Cc + Cc²) / (Cc² gm2), about 690 ohm). p3 = 1.3 GHz and the cascode pole at 0.5 GHz cost about 8 deg. Only the double-worst case (res corner and gm2 together) falls to 59. The block design must hold 60 there, so the first cut needs that margin. |
| `opamp.swing` | differential output swing at least 2 Vpp at 1.8 V | >= 2 Vpp | every condition | 2.31 Vpp (each output 0.25..1.48 V, Vdsat + 0.1 V). The block's table gives 2.87 Vpp at Vdsat only | **confirmed, 2 Vpp** | nfet CS driver Vdsat 0.146 V, pfet load Vdsat 0.222 V (tables). 0.1 V above each Vdsat keeps the gain within 6 dB. Measured at every supply, 1.62 V included (definition 2). |
| `opamp.power` | op-amp power no more than 1.8 mW including CMFB | <= 1.8 mW | every condition | 1.22 mW at 1.8 V; 1.62 mW at 1.98 V with bias +20 % | **confirmed, 1.8 mW** | 680 uA total against the 1 mA ceiling (see definition 1). |
| `opamp.noise_1mhz` | input-referred noise no more than 15 nV/rtHz at 1 MHz | <= 15 nV/rtHz | every condition | 9.8 nV/rtHz: M1 thermal 7.37, M1 flicker 5.47, load thermal 3.28, load flicker 0.94 (all differential) | **confirmed, 15 nV/rtHz** | Flicker dominates per unit area. The kit's nfet K ≈ 2.3e-9 V²·um² needs an input-device area WL >= ~150 um² (e.g. 155/1) for the flicker term to stay near 5.5 nV. Thermal uses the measured gamma ≈ 2. A pair at WL ≈ 43 um² (W 87, L 0.5) would give about 10.4 nV of flicker alone, and 13-15 nV in total, at the limit. The 125 C thermal rise (×1.15) still fits at WL >= 150. |
| `opamp.vocm` | a continuous-time CMFB holding the output common mode at 0.9 V | 0.88..0.92 V | every condition | 0.9 V by the CMFB's reference; the CMFB loop gain above 40 dB leaves under 10 mV of error | **set, 0.9 V ± 20 mV** | The figure is the specification's; the window is the 20 mV that `opamp.vocm_error` holds (a common-mode error uses up the 0.1 V swing margin one for one, and 20 mV keeps 80 mV of it). Measured absolutely at the outputs, so a wrong reference in a bench cannot hide it. |
| `opamp.i_stage1` | a fully differential telescopic cascode ... biased at 120 uA | 108..132 uA | every condition | 120 uA: the tail mirrors the 20 uA reference 6:1 (definition 1: the 120 uA is the tail, 60 uA per input device) | **set, 120 uA ± 10 %** | The mirror ratio is exact; the error comes from the VDS of the tail against its diode. 10 % of it costs at most 10 % of gm1 (the UGB keeps 23 % of room) and adds at most 10 % to the power (1.8 V: 1.34 of 1.8 mW). The reference's own spread (±20 %) is held apart, by `bias.iref_error` and the bias-fed rows. |
| `opamp.i_stage2` | a pair of common-source stages at 240 uA | 216..264 uA | every condition | 240 uA per side: 12:1 from the reference (definition 1) | **set, 240 uA per side ± 10 %** | As for the first stage: a 10 % drop moves p2 down by 10 % (PM budget at 78 deg, 59.2 only when the res corner and a 20 % gm2 loss coincide); a 10 % rise stays inside the power budget. The side furthest from 240 uA is judged, so both sides are held. |
| `dac.noise` | DAC output noise integrated over 1 kHz to 10 MHz no more than 200 uVrms | <= 200 uVrms | every condition | 146 uVrms: op-amp 61 uV (30.6 uV input-referred, noise gain 2) + Rin/Rf/ladder 87 uV (4 × 4kTR, R = 11.5 kohm) + 100 uV allowance for the reference at full scale | **confirmed, 200 uVrms** | The ladder Thevenin resistance is R for every code, so its noise is code-independent. The remaining 54 uV of margin covers the bias and CMFB. |
| `dac.inl` | INL and DNL within 0.5 LSB | within ±0.5 LSB | every condition | Switches: 0.1 LSB at uncompensated Ron <= 22 ohm (0.097 % of 2R). Mismatch-free ladder: 0 | **confirmed, 0.5 LSB (endpoint)** | The switch budget is 0.1 LSB. With legs trimmed by the nominal Ron (2R - Ron, series R + Ron/2), the nominal Ron may be about 56 ohm given a ±40 % corner and temperature spread. |
| `dac.dnl` | INL and DNL within 0.5 LSB | within ±0.5 LSB | every condition | as INL; DNL ≈ 2 × INL for mismatch (MSB transition) | **confirmed, 0.5 LSB (endpoint)** | DNL is the binding one of the two. |
| `dac.inl_mc` | holding across 40 fixed-seed Monte Carlo runs | within ±0.5 LSB | worst of MC | Unit sigma <= 0.150 % makes 40 runs all pass with P = 0.98 (max INL 0.20 LSB at that sigma) | **confirmed, 0.5 LSB** | Numpy nodal MC, 2000 runs per sigma, of the differential ladder pair. 0.4 LSB goes to mismatch and 0.1 to switches. A_R = 2.52 %·um gives a unit area >= 282 um². res_high_po_2p85 at l = 100 um (285 um², 11.5 kohm) measured 0.149 %. |
| `dac.dnl_mc` | holding across 40 fixed-seed Monte Carlo runs | within ±0.5 LSB | worst of MC | Max DNL 0.40 LSB at 0.15 % over 2000 runs; P(all 40 ≤ 0.4 LSB) = 0.98 | **confirmed, 0.5 LSB** | This row sets the unit area. Its margin is thin: the 100-seed sigma estimate is ±7 %. If the DAC MC shows otherwise, the fix is area (2p85 at l = 200, two in parallel), not the limit. The DAC block's own hand analysis (2p85, l = 85, sigma target 0.137 %) reaches the same conclusion. |
| `dac.settling` | a full-scale step settles to 0.5 LSB within 200 ns | <= 200 ns | every condition | 89 ns for the op-amp (slew 1 V per output at 20.4 V/us, plus ln512 × 6.4 ns at β = 0.5). The ladder tap adds at most 72 ns if it sees 1 pF (11.5 kohm) | **confirmed, 200 ns** | Both parts fit in series. Slew needs >= 15 V/us differential (2 V in the 130 ns left after linear settling); 20 is held (`opamp.slew`). |
| `bandgap.vref` | output near 1.2 V | 1.1..1.3 V | every condition | 1.231 V at the least-drift ratio R2/R1 = 10.13 (ngspice Vbe(T), PTAT current). Sympy with the kit-notes numbers: 10.83 and 1.262 V. 3-sigma mismatch: ±10.6 mV | **confirmed, 1.1..1.3 V** | ±70 mV of room covers the mismatch and the res_high_po corner, which moves only the current because the ratio is fixed. |
| `bandgap.drift` | drifting no more than 50 ppm/C from -40 to 125 C | <= 50 ppm/C | every condition | 19.6 ppm/C box (curvature 4.0 mV over 165 K) at tt | **confirmed, 50 ppm/C** | A first-order PTAT core leaves about 20 ppm/C of curvature. The remaining 30 ppm/C is for corners and mismatch. |
| `top.area` | the whole subsystem within 0.15 mm2 | <= 0.15 mm2 | typical | 0.081 mm²: ladders 0.027, bandgap 0.014, op-amp 0.0086 (incl. 2 × 2.94 pF MIM), CMFB, Rf and bias, then × 1.5 for routing | **confirmed, 0.15 mm²** | 54 % of the budget. The ladder's matching area is the largest item. |
| `top.inl`, `top.dnl` | INL and DNL within 0.5 LSB | within ±0.5 LSB | every condition | the whole chain (bandgap, bias, reference buffer, ladder, output buffer) in the top-level bench the specification asks for | **set, the specification's DAC figure unchanged** | The chain is held to the same figure as the ladder and buffer. |
| `top.inl_mc`, `top.dnl_mc` | holding across 40 fixed-seed Monte Carlo runs | within ±0.5 LSB | worst of MC | the specification's Monte Carlo figure held on the whole chain as well as on the ladder and buffer: reference, bias and drivers add their own mismatch | **set, the specification's figure unchanged** | Judged by the worst sample (mismatch and process). |
| `top.settling` | a full-scale step settles to 0.5 LSB within 200 ns | <= 200 ns | every condition | as `dac.settling`, with the reference drivers in the loop | **set, the specification's figure unchanged** | |
| `top.noise`, `top.noise_fs` | DAC output noise integrated over 1 kHz to 10 MHz no more than 200 uVrms | <= 200 uVrms | every condition | as `dac.noise`, with the real bandgap and bias (mid scale and full scale) | **set, the specification's figure unchanged** | The full-scale noise is held to the same figure as the mid-code noise. |
| `opamp.drc_magic`, `opamp.drc_klayout`, `dac.drc_magic`, `dac.drc_klayout`, `bandgap.drc_magic`, `bandgap.drc_klayout`, `bias.drc_magic`, `bias.drc_klayout`, `top.drc_magic`, `top.drc_klayout` | each layout has zero errors on the kit's full DRC deck | <= 0 errors | typical | - | **set, the specification's words as rows** | Stage `layout` in results.json (`oxladder/signoff/stage.py`); both tools, density and fill left to a finished tile. |
| `opamp.lvs`, `dac.lvs`, `bandgap.lvs`, `bias.lvs`, `top.lvs` | matches its schematic in LVS with pins and device sizes | <= 0 errors | typical | - | **set, the specification's words as rows** | netgen, judged on unique match, pins and properties. |
| `opamp.ring`, `dac.ring` | a layout check confirms each ring | >= 1 bool | typical | - | **set, the specification's words as rows** | The guard ring around the input pair, and the ladder's. |
| `dac.shield` | the shield over the ladder outputs | >= 1 bool | typical | - | **set, the specification's words as rows** | |

## Designer rows

| row | limit | judged | hand-analysis figure | decision and reason |
|---|---|---|---|---|
| `opamp.gain_margin` | >= 10 dB | every condition | PM 78 deg with p3 at 1.3 GHz → GM well above 10 dB | **kept, 10 dB.** This guards against peaking of the loop gain at the cascode pole. |
| `opamp.cmfb_pm` | >= 60 deg | every condition | not analysed in the first cut | **kept, 60 deg.** The CM loop sees the same 2 pF and the same second stage. 60 deg keeps CM overshoot during a full-scale step below 10 %, which is 20 mV of the 100 mV swing margin. |
| `opamp.vocm_error` | within ±20 mV | every condition | swing margin 0.1 V per output | **kept, 20 mV.** A CM error moves both outputs towards one rail and uses up swing margin one-for-one. 20 mV keeps 80 mV of that margin. It is measured against the CMFB's own reference input, so it also holds a reference the user moves. |
| `opamp.cmrr_dc` | >= 70 dB | every condition | nominal (no mismatch): limited only by the tail's output resistance and the CMFB | **kept, 70 dB.** |
| `opamp.cmrr_1mhz` | >= 40 dB | every condition | - | **kept, 40 dB.** This is the CM rejection where the noise limit is set. |
| `opamp.psrr_vdd_dc`, `opamp.psrr_vss_dc` | >= 60 dB | every condition | symmetric FD: supply → differential output only through asymmetry | **kept, 60 dB each.** 1 mV on the supply costs under 1 uV at the differential output, small against 1 LSB = 7.8 mV. |
| `opamp.slew` | >= 20 V/us | every condition | 40.8 V/us differential (60 uA / 2.94 pF per output), output stage 46 V/us per side | **kept, 20 V/us, differential** (slew of Vod). The settling budget needs >= 15 V/us differential. The measure is the smaller of the rising and falling slopes between 20 % and 80 % of a 2 V differential step in unity gain. |
| `opamp.offset` | within ±1 mV | every condition | 0 by symmetry in the first cut | **kept, 1 mV** (nominal models, systematic). A systematic offset only comes from asymmetry in the generator or the CMFB, so 1 mV catches a real error. |
| `opamp.offset_mc` | within ±5 mV | \|mean\| + 3 sigma of MC | sigma 0.50 mV (M1 155/1, M7 62/2, kit A_VT) → 1.5 mV at 3 sigma; a 87/0.5 pair gives about 2.5-3 mV | **kept, 5 mV.** Offset is a code-independent shift. It does not enter endpoint INL/DNL. 5 mV input-referred is 10 mV at the output at noise gain 2, about 1.3 LSB of offset. |
| `opamp.cmrr_mc` | >= 60 dB | worst of MC | 2 gm1 r_tail / (dgm/gm ≈ 1 %) ≈ 88 dB | **kept, 60 dB.** |
| `opamp.vocm_mc` | within ±30 mV | \|mean\| + 3 sigma of MC | CMFB loop gain > 40 dB suppresses the CMFB pair offset (sigma ~1 mV) | **kept, 30 mV.** |
| `opamp.op_match` | >= 1 bool | every condition | the device table's stated margins (below) | **kept.** 1 when every device's ID is within ±25 % of `oxladder hand`'s table. |
| `opamp.saturated` | >= 1 bool | every condition | every device in saturation in the first cut | **kept.** 1 when every device has VDS >= Vdsat + 50 mV. |
| `dac.settling_carry`, `top.settling_carry` | <= 200 ns | every condition | the major carry is a small step and settles linearly: ln512 × 6.4 ns = 40 ns, plus the switch glitch | **kept, 200 ns.** It is held to the same budget as the full-scale step. |
| `dac.monotonic`, `top.monotonic` | >= 1 bool | every condition | DNL 0.5 LSB ⇒ monotonic | **kept.** |
| `bandgap.startup` | >= 1 bool | every condition | zero-current state exists | **kept.** The start-up bench ramps VDD from 0 to 1.8 V in 10 us at every corner and at -40/125 C. Pass requires Vref within 1 % of its DC value after 20 us. |
| `bandgap.drift_mc` | <= 50 ppm/C | worst of MC | 3-sigma mismatch drift 31 ppm/C (R-ratio 4.6 uV/K, emitters 4.4, amplifier offset drift 10.8, sigma) with R1/R2 segments >= 200 um² and amplifier pair >= 800 um² (pfet); curvature 19.6 adds to it only where the two align | **kept, 50 ppm/C.** This is held as a sizing requirement, not relaxed. Smaller amplifier devices would break it, because the offset is multiplied by R2/R1 ≈ 10. A trim is a next-release item. |
| `bias.iref_error` | within ±20 % | every condition | res_high_po sheet 277..370 ohm/sq (-15/+14 %), plus Vbe spread | **kept, ±20 %.** The op-amp is designed at 1.3 × UGB and its power is checked with +20 % bias (1.62 mW at 1.98 V), so ±20 % is the tolerance the rest of the design absorbs. |
| `bandgap.power` | <= 180 uW | every condition | Banba core ~5 uA x 3 branches + OTA 2.5 uA + start-up at 1.98 V ≈ 100 uW | **set, 180 uW** (10 % of the op-amp's 1.8 mW budget). |
| `bandgap.line_reg` | within ±20 mV/V | every condition | OTA loop gain > 50 dB holds the core; 20 mV/V over 1.62-1.98 V is 0.6 % of Vref | **set, 20 mV/V.** A supply step moves the stimulus by a gain error, not INL. |
| `bandgap.psrr_1k` | >= 30 dB | every condition | 10 mV of supply ripple must stay below 0.04 LSB at 1 kHz of a 2 Vpp 8-bit ladder (LSB 7.8 mV) | **set, 30 dB.** |
| `bandgap.psrr_1m` | >= 20 dB | every condition | 10 mV of supply ripple must stay below 0.13 LSB at 1 MHz | **set, 20 dB.** |
| `bandgap.noise` | <= 100 uVrms | every condition | the reference reaches the ladder outputs about 1:1 at full scale | **set, 100 uVrms** (1 kHz-10 MHz, at Vref): it leaves sqrt(200² - 100²) = 173 uVrms of the DAC's 200 uVrms for ladder and buffer (their first cut: 146 uVrms). |
| `bias.iref_error_mc` | within ±20 % | worst of MC | mirror mismatch sigma ~2.5 % | **set, ±20 %**, the same tolerance the op-amp absorbs at the corners. |
| `bias.opamp_dc_gain` | >= 80 dB | every condition | the op-amp's own figures, with the real reference chain (bandgap ibg -> bias mirrors -> ibias pin) in place of an ideal 20 uA | **set, the op-amp's specified limit**: the bias spread (-5.5 % at 125 C, +2.5 % at -40 C) is held against it, not absorbed by a looser limit. |
| `bias.opamp_ugb` | >= 50 MHz | every condition | as `bias.opamp_dc_gain` | **set, the op-amp's specified limit.** |
| `bias.opamp_pm` | >= 60 deg | every condition | as `bias.opamp_dc_gain` | **set, the op-amp's specified limit.** |
| `bias.opamp_power` | <= 1.8 mW | every condition | as `bias.opamp_dc_gain` | **set, the op-amp's specified limit.** |

## The next release's rows

The specification's "Next release" names a segmented string-plus-R-2R 10-bit option, a trimmed
bandgap and a 3.3 V output variant on pfet_g5v0d10v5 and nfet_g5v0d10v5. None is built; their
rows stand on the unmet list's not-built part (`oxladder unmet`). The invariants hold for every
generated instance, so each option carries the specification's figures unchanged; the few rows
only a designer can set are set here, from the hand analysis above, before any of them is built.

| row | the specification | limit | judged | reason |
|---|---|---|---|---|
| `dac10.inl`, `dac10.dnl`, `opamp33.dac_inl`, `opamp33.dac_dnl` | INL and DNL within 0.5 LSB | within ±0.5 LSB | every condition | the invariant, at 10 bits (LSB 1.95 mV at 2 Vpp) and behind the 3.3 V buffer |
| `dac10.inl_mc`, `dac10.dnl_mc` | holding across 40 fixed-seed Monte Carlo runs | within ±0.5 LSB | worst of MC | the invariant |
| `dac10.settling`, `opamp33.dac_settling` | a full-scale step settles to 0.5 LSB within 200 ns | <= 200 ns | every condition | the invariant |
| `dac10.noise`, `opamp33.dac_noise` | DAC output noise integrated over 1 kHz to 10 MHz no more than 200 uVrms | <= 200 uVrms | every condition | the invariant |
| `dac10.area`, `opamp33.area` | the whole subsystem within 0.15 mm2 | <= 0.15 mm2 | typical | the invariant, for the subsystem built with the option |
| `dac10.drc_magic`, `dac10.drc_klayout`, `bandgap_trim.drc_magic`, `bandgap_trim.drc_klayout`, `opamp33.drc_magic`, `opamp33.drc_klayout` | each layout has zero errors on the kit's full DRC deck | <= 0 errors | typical | the CI paragraph |
| `dac10.lvs`, `bandgap_trim.lvs`, `opamp33.lvs` | matches its schematic in LVS with pins and device sizes | <= 0 errors | typical | the CI paragraph |
| `opamp33.ring` | a layout check confirms each ring | >= 1 bool | typical | the guard ring around the 3.3 V input pair |
| `bandgap_trim.vref` | output near 1.2 V | 1.1..1.3 V | every condition | the invariant (window as `bandgap.vref`) |
| `bandgap_trim.drift` | drifting no more than 50 ppm/C from -40 to 125 C | <= 50 ppm/C | every condition | the invariant |
| `opamp33.dc_gain` | DC gain at least 80 dB | >= 80 dB | every condition | the invariant, at 3.0, 3.3 and 3.6 V |
| `opamp33.ugb` | unity-gain bandwidth at least 50 MHz into 2 pF | >= 50 MHz | every condition | the invariant |
| `opamp33.phase_margin` | phase margin at least 60 degrees | >= 60 deg | every condition | the invariant |
| `opamp33.swing` | differential output swing at least 2 Vpp | >= 2 Vpp | every condition | the invariant (the 3.3 V variant exists for more swing; 2 Vpp is the floor) |
| `opamp33.power` | op-amp power no more than 1.8 mW including CMFB | <= 1.8 mW | every condition | the invariant, at the variant's own supply |
| `opamp33.noise_1mhz` | input-referred noise no more than 15 nV/rtHz at 1 MHz | <= 15 nV/rtHz | every condition | the invariant |

| row | limit | judged | hand-analysis figure | decision and reason |
|---|---|---|---|---|
| `dac10.monotonic` | >= 1 bool | every condition | DNL 0.5 LSB ⇒ monotonic | **set**, as `dac.monotonic`. |
| `bandgap_trim.trim_range` | >= 60 mV | every condition | untrimmed 3-sigma mismatch ±10.6 mV (`bandgap.vref` above), plus the process spread of the ratio | **set, 60 mV span (±30 mV about the untrimmed Vref).** Nearly three times the mismatch's 3 sigma, so the global process spread (mc section) fits too. |
| `bandgap_trim.trim_step` | <= 2 mV | every condition | a step of 2 mV leaves at most ±1 mV after trim, 0.08 % of Vref | **set, 2 mV.** A reference error is a gain error of the stimulus, and 1 mV is an eighth of an 8-bit LSB of a 2 Vpp swing (7.8 mV). |
| `bandgap_trim.vref_spread_mc` | within ±30 mV | \|mean\| + 3 sigma of MC | the untrimmed Vref's error from 1.2 V: ±10.6 mV of mismatch at 3 sigma plus the process spread | **set, 30 mV**: half the trim range, so every sample can be trimmed. |
| `bandgap_trim.vref_trimmed_mc` | within ±2 mV | worst of MC | ±1 mV from the step, plus the step's own mismatch | **set, 2 mV, every sample** after each is trimmed to 1.2 V at 27 C. |
| `opamp33.gain_margin` | >= 10 dB | every condition | as `opamp.gain_margin` | **set, the 1.8 V op-amp's designer limits unchanged**: the stimulus and its budgets are the same at 3.3 V. |
| `opamp33.cmfb_pm` | >= 60 deg | every condition | as `opamp.cmfb_pm` | **set**, as above. |
| `opamp33.vocm_error` | within ±20 mV | every condition | as `opamp.vocm_error`; the 3.3 V variant's output common mode is half its supply | **set**, as above. |
| `opamp33.cmrr_dc` | >= 70 dB | every condition | as `opamp.cmrr_dc` | **set**, as above. |
| `opamp33.psrr_vdd_dc`, `opamp33.psrr_vss_dc` | >= 60 dB | every condition | as `opamp.psrr_vdd_dc` | **set**, as above. |
| `opamp33.slew` | >= 20 V/us | every condition | as `opamp.slew` | **set**, as above. |
| `opamp33.offset_mc` | within ±5 mV | \|mean\| + 3 sigma of MC | as `opamp.offset_mc` | **set**, as above. |
| `opamp33.saturated` | >= 1 bool | every condition | as `opamp.saturated` | **set**, as above. |

## Conditions and settings

What the specification names, held by `tests/test_specification.py` to its words: the
temperatures -40 and 125 C (with 27 C typical), the 40 fixed seeds, and in CI a typical and at
least two extreme corners plus a short fixed-seed Monte Carlo. What the project set, held by the
same test to this table:

| setting | value | where |
|---|---|---|
| temperatures | -40, 27, 125 C | `oxladder/conditions.py` TEMPS |
| supplies | 1.62, 1.8, 1.98 V (1.8 V ± 10 %) | `oxladder/conditions.py` SUPPLIES |
| MOS corners | tt, ss, ff, sf, fs | `oxladder/conditions.py` PROCESS_CORNERS |
| resistor and capacitor corners | ll, hh, hl, lh | `oxladder/conditions.py` RESCAP_CORNERS |
| typical | tt, 27 C, 1.8 V | `oxladder/conditions.py` typical() |
| short form | tt 27 C 1.8 V; ss 125 C 1.62 V; ff -40 C 1.98 V | `oxladder/conditions.py` short_form() |
| Monte Carlo seeds, full form | 40 (seeds 1 to 40) | `oxladder/config.py` Inputs.seeds |
| Monte Carlo seeds, short form | 8 (seeds 1 to 8) | `oxladder/config.py` Inputs.seeds |
| extraction | flattened R+C, extresist tolerance 10, capacitance threshold 0 fF | `oxladder/signoff/pex.py` |
| extraction of the whole chain | wiring resistors below 1 ohm shorted | `oxladder/blocks/top/signoff.py` R_MIN |

Memories: the specification's write-and-read pattern test is for memories, and this chain has
none.

## Tolerances the hand analysis states for the operating-point bench

The op-amp operating-point bench must agree with the block's device table (`oxladder hand`)
within these margins:

- drain current within ±25 % of the table;
- every device in saturation, with |VDS| >= Vdsat + 50 mV (diode-connected devices
  excepted).

These are the margins that `oxladder/blocks/opamp/hand.py` prints. A larger error means the
gm/ID table or the bias is wrong, not the limit. The foundation's first-cut table
(`opamp_first_cut`) is a cross-check and is not held against the bench.

## Revisions

None. Every limit the specification gives is confirmed by the hand analysis above, and every
designer row keeps the limit set here. The spec table has no way to carry another: it has no
revision column, and its loader refuses a specification row whose limit is not the figure.
