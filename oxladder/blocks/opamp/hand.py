"""Op-amp hand analysis as code: square-law first cut (sympy), then gm/ID sizing.

Topology (why, in one paragraph each)
-------------------------------------
* Stage 1: fully differential telescopic cascode, NMOS input pair (M1, L = 1, gm/ID 20:
  near weak inversion for the noise row), NMOS cascodes (M2), PMOS cascodes (M3) and PMOS
  current-source loads (M4) whose gate is driven by the CMFB (all of the load current is
  CMFB-steered: with a fixed part the unity-gain configuration has a second stable state
  with both outputs at 0 V, see "anti-latch").  Tail 120 uA (the specification, "The parts, in build order").
* Stage 2: a pair of NMOS common-source stages (M5) with PMOS current-source loads (M6),
  240 uA per side.  An NMOS driver, not a PMOS one: pfet_01v8 has |Vth| near 1 V (measured
  with the gm/ID tables: |VGS| = 1.13-1.2 V at gm/ID 9-12), so a PMOS driver would put the
  first-stage output near VDD - 1.2 V = 0.4 V at 1.62 V, below what the NMOS input pair and
  cascode need (~0.6 V).  With an NMOS driver the first-stage output sits at VGS(M5) ~0.76 V,
  between the NMOS floor (~0.5 V) and the PMOS ceiling (~1.2 V at 1.62 V).
* 240 uA per side (not total): the budget is 1.8 mW / 1.98 V (worst supply) = 0.91 mA, and
  120 + 2*240 + CMFB 120 + bias ~ 60 uA = 0.78 mA fits (1.38 mW at tt, 1.53 mW at ff/1.98 V
  measured); per side 240 uA gives gm2 ~ 2.7 mS, the output pole ~3x above the UGB into
  2 pF.  120 uA per side would put it at ~1.5x and PM below 60 deg at the slow corner.
* RC Miller: Cc (two cap_mim_m3_1 units per side) from the first-stage output through Rz
  (one res_high_po_1p41) to the output.  Cc = gm1 / (2 pi 1.4 x 50 MHz);
  Rz = 2.25 / gm2 (~850 ohm; see RZ_GM2: the LHP zero sits near the crossover and lifts it,
  bounded below by the ss UGB and above by the ff gain margin after extraction).
  The MIM's bottom plate (metal3, c1, with ~70 fF per unit to substrate in the extraction)
  is on the output, the low-impedance node; the top plate is on the Rz/Cc node z.
* CMFB (continuous time, one loop): the outputs are sensed by two res_high_po resistors
  (100 kohm) each bridged by a 0.4 pF MIM (the zero 1/(Rs Cs) cancels the sense pole that the
  CMFB gate capacitance makes); an NMOS pair compares the sensed CM with the `vcm` port
  (0.9 V, driven by the bench now, by the bias block later: a port, so no ideal source inside)
  and its diode load mirrors 1:1 onto M4 (60 uA per diode).  The pair is a copy of the input
  pair (L = 1, gm/ID 20) so that the CMFB tail sits at the input tail's VDS: the two tails'
  currents then move together with the output CM and with vss, and the m4 loads (fed by the
  CMFB tail) cancel what the input tail would otherwise inject into the first-stage outputs
  (this set PSRR(vss) at ~30 dB, see the mc1 comment in design()).  The first-stage output CM is defined by stage 2
  itself: M6 forces 240 uA through M5, so the loop settles the first-stage CM at
  VGS(M5 @ 240 uA) (a built-in replica of the driver, no second loop).
* Anti-latch: a 2 uA pull-down on each first-stage output, mirrored from the vcm side of
  the CMFB pair.  At the 0 V state both the input pair and M4 are off and only leakage
  decides; this current (4 uA there) pulls the first-stage outputs down, so the drivers turn
  off and M6 lifts the outputs.  Without it ngspice found that state (measured).
* One reference current `ibias` (20 uA flowing into the pin, into a diode-connected NMOS)
  is multiplied by NMOS (L = 2, gm/ID 16) and PMOS (vbp2, gm/ID 10) mirrors to every branch.
  Cascode gates come from two strong-inversion diodes (vbnc, vbpc) sized from the tables
  for the VGS they must give, with a body-effect estimate.  The vbpc diode is fed by a
  composite sink (two series units, mbn3 + mbn3s) so that vbpc, and with it the m4 loads'
  VSD, follows vdd (PSRR(vdd)).

Designer-row limits and definitions (benches)
---------------------------------------------
* loop gain: Middlebrook double injection in unity-gain feedback (beta = 1, the worst
  feedback factor the DAC buffer can present); dc_gain_db, ugb_mhz, pm_deg, gm_db from T.
* swing: DAC configuration (gain -1, 20 kohm), output span over which the incremental gain
  stays within 1 % of mid-scale.
* slew: differential output, 20-80 %, slower edge (single-ended also printed: it is
  Itail/(2 Cc) per output, ~20 V/us).
* PSRR: single-ended output in unity-gain feedback (common mode included): conservative.
* CMRR: CM source in series with both feedback paths; symmetric nominal circuits give
  > 250 dB (mismatch-free); the Monte Carlo and the input_w_double fault give real numbers.

Margins (stated, checked by the op bench against the simulated operating point)
-----------------------------------------------------------------------------
* drain current of every device: within +-25 % of this table (mirror ratios are exact, the
  spread comes from VDS differences and the gm/ID table being taken at |VDS| = 0.9 V)
* saturation: |VDS| >= Vdsat + 50 mV for every device except the diode-connected ones, which
  are saturated by construction.

Designer-row limits (spec.yaml rows with no specified figure) are the figures docs/limits.md
set and are not changed here; two rows hold the op bench against this table (opamp.op_match,
opamp.saturated).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, asdict
from pathlib import Path

HERE = Path(__file__).resolve().parent

VDD = 1.8
VCM = 0.9
IBIAS = 20e-6
I_CMFB = 120e-6        # CMFB tail: 60 uA per diode (m4 = 1 x mc3): the vcmfb pole (diode gm over the
                       # m4 gates) sets the CMFB phase margin; at 40 uA it was 53.6 deg at ss_125C_1v62
                       # once mc1 runs at gm/ID 20 (below), 64.9 deg at 120 uA (measured)
GMID_N_MIRROR = 16.0   # NMOS mirror family: Vdsat ~0.1 V so the sinks work near ground
L_N_MIRROR = 2.0      # long NMOS mirrors: the tail output resistance sets the CM rejection
GMID_P_LOAD = 11.0     # stage-1 PMOS loads (and mc3/msp, same density): |VGS| lower than at 9, so
                       # vcmfb stays high enough for mc1 at sf_m40C_1v62 (mc1 0.06 V from triode at 9);
                       # 12 cost CMFB PM (59.97 deg at ss_125C_1v62, measured), 11 gives 62
GMID_P_MIRROR = 10.0   # vbp2 family (M6, vbnc source): Vdsat ~0.18 V for output swing and headroom
CS_SIDE = 14.0         # um, CM sense feed-forward MIM (0.4 pF)
M1_MARGIN = 0.05       # V above 4 UT for the input pair: the rest of the headroom goes to M2
SAT_MARGIN = 0.1       # V above Vdsat aimed at by the cascode bias voltages
M4_MARGIN = 0.15       # V above Vdsat for the stage-1 loads m4: gds(m4) times the part of a vdd step
                       # that y1 (vbpc + VSG(m3)) fails to follow is the PSRR(vdd) term (measured by
                       # superposition at ss_125C_1v62); 0.2 put the vbpc sink out of saturation at ss
RZ_GM2 = 2.25         # Rz * gm2 (~850 ohm at gm2 2.64 mS).  Until 2026-12-16 Rz was drawn as two
                      # 1p41 in parallel with m=2, which ngspice ignores on the kit's res_high_po subckt:
                      # the schematic simulated one resistor (984 ohm, Rz*gm2 = 2.6) while the layout had
                      # two (492 ohm, Rz*gm2 = 1.3) -- that, not parasitic C, was most of the extracted PM
                      # loss (ss_125C_1v62 extracted: 53.1 deg at 492 ohm, 70.3 deg at 984 ohm).  Chosen
                      # by a sweep of Rz in the extracted loopgain bench (short form, with the supply
                      # straps of layout.py): the zero fz = 1/(2 pi Cc (Rz - 1/gm2)) ~ 100 MHz lifts
                      # the crossover, so a larger Rz raises the ss_125C_1v62 UGB (780 ohm 50.9 MHz,
                      # 850 ohm 52.4, 928 ohm 54.5; limit 50) and lowers the ff_m40C_1v98 gain margin
                      # (the Rz * C(o1) pole; 780 ohm 11.5 dB, 850 ohm 10.7, 928 ohm 9.9; limit 10).
                      # 2.25 is the middle of the window; both margins are thin (see docs/signoff.md).


def body(vsb):
    """Threshold rise with source-bulk voltage (gamma 0.45 V^0.5, 2phi 0.8 V): the gm/ID
    tables are taken at VSB = 0, cascodes and the input pair sit above their bulk."""
    return 0.45 * (math.sqrt(0.8 + max(vsb, 0.0)) - math.sqrt(0.8))
KT = 1.380649e-23 * 300.15

# ---------------------------------------------------------------------------
# gm/ID lookups: the shared oxladder.gmid tables (ngspice sweeps of nfet_01v8 and pfet_01v8);
# their errors stand (no private stand-in sweep)
SOURCE = {"tables": "oxladder.gmid"}


def lookup(dev, L, gm_id, corner="tt"):
    """gm/ID table point: dict(vgs, id_w [A/um], gm_gds, vdsat)."""
    from oxladder import gmid
    r = gmid.lookup(dev, L, gm_id, corner)
    return {k: r[k] for k in ("vgs", "id_w", "gm_gds", "vdsat")}


def gm_id_for_vgs(dev, L, vgs, corner="tt"):
    """Invert the table: the gm/ID at which |VGS| equals vgs (strong-inversion branch)."""
    lo, hi = 1.0, 20.0
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        if lookup(dev, L, mid, corner)["vgs"] > vgs:
            lo = mid        # VGS too high -> more gm/ID
        else:
            hi = mid
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------------------
# square-law first cut (sympy): the relations the gm/ID step then refines
def square_law():
    import sympy as sp
    gm1, gm2, Cc, CL, f_u, Rz, I1, I2 = sp.symbols("g_m1 g_m2 C_c C_L f_u R_z I_1 I_2", positive=True)
    ugb = sp.Eq(f_u, gm1 / (2 * sp.pi * Cc))
    p2 = gm2 / (2 * sp.pi * CL)
    zero = sp.Eq(1 / (Cc * (1 / gm2 - Rz)), -p2 * 2 * sp.pi)   # LHP zero on p2
    rz = sp.solve(zero, Rz)[0]
    kn, vov = sp.symbols("k'_n V_ov", positive=True)
    gm_sq = sp.sqrt(2 * kn * I1)          # strong inversion gm
    return dict(Cc=sp.solve(ugb, Cc)[0], Rz=sp.simplify(rz), gm_square_law=gm_sq,
                gm_id_square_law=2 / vov)


# ---------------------------------------------------------------------------
@dataclass
class Dev:
    name: str
    kind: str            # nfet | pfet
    L: float
    gm_id: float
    i_d: float
    role: str
    w: float = 0.0
    m: int = 1
    nf: int = 1
    vgs: float = 0.0
    vdsat: float = 0.0
    gm_gds: float = 0.0
    vds: float = 0.0     # expected |VDS| at the operating point
    sat_check: bool = True
    id_margin: float = 0.25   # the op bench holds ID within this fraction of i_d

    @property
    def gm(self):
        return self.gm_id * self.i_d


@dataclass
class Design:
    load_pf: float
    swing_vpp: float
    devs: dict = field(default_factory=dict)
    cc_pf: float = 0.0
    cc_wl: float = 0.0          # side of a square MIM unit, um
    cc_m: int = 1
    rz: float = 0.0
    rz_l: float = 0.0
    rz_m: int = 1               # one resistor: the kit res_high_po subckt ignores m
    rs_l: float = 0.0           # CM sense resistor segment length (0p35)
    rs_n: int = 1               # series segments per CM sense resistor
    rs: float = 0.0
    cs_wl: float = 0.0
    figures: dict = field(default_factory=dict)
    figures_pre: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


RES_SHEET = 325.0       # ohm/sq, res_high_po body (kit-notes)
HEAD_1P41 = 278.0       # ohm, 1p41 head: 999.9 ohm at l=3.135 (kit-notes) minus 325*3.135/1.41
HEAD_0P35 = 963.0
RS_SEG = 8              # CM sense resistor segments: ~12 um each, about the sense MIM's height


def _size(d: Dev, corner="tt"):
    r = lookup(d.kind, d.L, d.gm_id, corner)
    w = d.i_d / (r["id_w"] * d.m)
    w = max(0.42, round(w, 2))
    d.w, d.vgs, d.vdsat, d.gm_gds = w, r["vgs"], r["vdsat"], r["gm_gds"]
    # fingers: keep each finger at or below ~10 um for layout
    d.nf = max(1, int(math.ceil(w / 10.0)))
    return d


def design(inputs=None, corner="tt") -> Design:
    load_pf = float(getattr(inputs, "load_pf", 2.0)) if inputs is not None else 2.0
    swing = float(getattr(inputs, "swing_vpp", 2.0)) if inputs is not None else 2.0
    D = Design(load_pf=load_pf, swing_vpp=swing)
    CL = load_pf * 1e-12
    I1, I2 = 60e-6, 240e-6            # per side
    ugb_target = 1.45 * 50e6          # 45 % margin: ss_125C_1v62 measured 0.78 x tt, and the bias-fed op-amp loses another 5 % there (bias hand.py)

    dv = {}
    # input pair: near weak inversion for noise (gm/ID 22), L = 1 for flicker area
    dv["m1"] = Dev("m1", "nfet", 1.0, 20.0, I1, "input pair")
    # NMOS cascode
    dv["m2"] = Dev("m2", "nfet", 0.5, 16.0, I1, "NMOS cascode")
    # PMOS cascode
    # gm/ID 16 (was 12): a lower |VGS| lifts vbpc, the headroom of the vbpc sink at ss/1.62 V
    dv["m3"] = Dev("m3", "pfet", 0.5, 16.0, I1, "PMOS cascode")
    # stage-1 loads: fixed half, long and low gm/ID (noise); CMFB half, short (speed)
    # (all of it steered by the CMFB: a fixed part would let the unity-gain loop latch with
    #  the outputs at 0 V, see the topology notes)
    dv["m4"] = Dev("m4", "pfet", 1.0, GMID_P_LOAD, I1 + 2e-6, "stage-1 load (CMFB-steered)")
    # tail
    dv["mt"] = Dev("mt", "nfet", L_N_MIRROR, GMID_N_MIRROR, 2 * I1, "tail")
    # stage 2: the output pole sets gm2 (>= 2.5 x UGB into CL + ~0.3 pF of own parasitics)
    gm2_min = 2 * math.pi * 2.5 * ugb_target * (CL + 0.3e-12)
    gm_id5 = max(9.0, min(11.0, 1.15 * gm2_min / I2))   # <= 11: VGS5 sets the stage-1 CM (M2 headroom at ss 125C)
    dv["m5"] = Dev("m5", "nfet", 0.5, gm_id5, I2, "stage-2 driver")
    dv["m6"] = Dev("m6", "pfet", 0.5, GMID_P_MIRROR, I2, "stage-2 load")
    # CMFB amplifier: NMOS pair I_CMFB/2 each, PMOS diode loads (mirrored 1:1 to m4)
    # CMFB pair at the input pair's L and gm/ID (so the same |VGS| and current density): the
    # CMFB tail mct then sits at the tail mt's VDS.  Why it matters: in unity-gain feedback the
    # tail's VDS moves with the output CM and with vss, and the tail current with it
    # (gds(mt) 21.6 uS at VDS 0.25 V); that was a 10.8 uS/side current into o1 against a CMFB
    # transconductance of ~400 uS/side, i.e. PSRR(vss) ~30 dB.  mct feeds the m4 loads
    # (m4 = 1 x half of mct, the same 60 uA per side as the tail gives); with mct at the same
    # VDS and gm/ID its current moves by the same fraction, so m4 and the tail move together
    # and the injection cancels (at gm/ID 14 mct sat at 0.17 V, gds/ID 2.5 x the tail's).
    # Measured: PSRR(vss) 30.4 -> 64 dB at tt with this change alone.
    dv["mc1"] = Dev("mc1", "nfet", 1.0, 20.0, I_CMFB / 2, "CMFB pair")
    dv["mc3"] = Dev("mc3", "pfet", 1.0, GMID_P_LOAD, I_CMFB / 2, "CMFB diode", sat_check=False)
    # anti-latch pull-down on the first-stage outputs, steered by the other CMFB half
    # (2 uA nominal, 4 uA when the outputs sit low; see topology notes)
    # (held to the same +-25 % as every device: docs/limits.md set one margin for all)
    dv["msp"] = Dev("msp", "pfet", 1.0, GMID_P_LOAD, 2e-6, "anti-latch source")
    dv["msd"] = Dev("msd", "nfet", L_N_MIRROR, GMID_N_MIRROR, 2e-6, "anti-latch diode", sat_check=False)
    dv["msn"] = Dev("msn", "nfet", L_N_MIRROR, GMID_N_MIRROR, 2e-6, "anti-latch pull-down")
    dv["mct"] = Dev("mct", "nfet", L_N_MIRROR, GMID_N_MIRROR, I_CMFB, "CMFB tail")
    # bias: ibias diode and mirrors (same L and gm/ID as the tail: ratios are m multiples)
    dv["mb0"] = Dev("mb0", "nfet", L_N_MIRROR, GMID_N_MIRROR, IBIAS, "ibias diode", sat_check=False)
    dv["mbp2"] = Dev("mbp2", "pfet", 0.5, GMID_P_MIRROR, 20e-6, "vbp2 diode", sat_check=False)
    dv["mbn2"] = Dev("mbn2", "nfet", L_N_MIRROR, GMID_N_MIRROR, 20e-6, "sink for vbp2 leg")
    # vbpc sink: a composite of two series units on the ibias gate (twice the length at twice
    # the width: the same 10 uA, several times the output resistance).  vbpc sits only
    # 0.2-0.3 V above vss at ss/1.62 V, too low for a cascode, and the sink's gds is what
    # makes vbpc (so the PMOS cascode sources y1 and the m4 loads' VSD) move with vdd and vss
    # (measured: PSRR(vdd) at ss_125C_1v62 56 dB with the single device, 65 dB with an ideal
    # sink).  The lower unit works in triode by design; it is not diode-connected, so the
    # saturation check docs/limits.md set holds it like every other device (the unmet list
    # carries opamp.saturated where it fails).
    dv["mbn3"] = Dev("mbn3", "nfet", L_N_MIRROR, GMID_N_MIRROR, 10e-6, "vbpc sink, lower (triode) half")
    dv["mbn3s"] = Dev("mbn3s", "nfet", L_N_MIRROR, GMID_N_MIRROR, 10e-6, "vbpc sink, upper half")
    dv["mbp3"] = Dev("mbp3", "pfet", 0.5, GMID_P_MIRROR, 10e-6, "source for vbnc leg")
    for d in dv.values():
        _size(d, corner)
    # mirror multiplicities: unit devices, outputs are m multiples of the reference unit
    unit_n = dv["mb0"].w            # 20 uA unit at L = 1
    for k in ("mt", "mct", "mbn2", "mbn3"):
        dv[k].w = unit_n if dv[k].i_d >= IBIAS else round(unit_n / 2, 2)
        dv[k].m = max(1, int(round(dv[k].i_d / IBIAS)))
    # m6 = 12 x the 20 uA vbp2 diode; m4 = I1 / (I_CMFB / 2) x the CMFB diode (1 at 120 uA)
    dv["m6"].w, dv["m6"].m = dv["mbp2"].w, int(round(I2 / 20e-6))
    dv["m4"].w, dv["m4"].m = dv["mc3"].w, int(round(I1 / (I_CMFB / 2)))
    dv["mbp3"].w, dv["mbp3"].m = round(dv["mbp2"].w / 2, 2), 1
    for k in ("mbn3", "mbn3s"):                 # composite: 2 x L at 2 x W = one 10 uA unit
        dv[k].w, dv[k].m = unit_n, 1
    dv["msp"].w = max(0.42, round(dv["mc3"].w * 2e-6 / (I_CMFB / 2), 2))
    for d in dv.values():
        d.nf = max(1, int(math.ceil(d.w / 10.0)))

    # cascode bias diodes: strong-inversion devices whose VGS is the needed gate voltage
    m1, m2, m3, m4 = dv["m1"], dv["m2"], dv["m3"], dv["m4"]
    vs1 = VCM - m1.vgs - body(0.3)              # pair source (VSB ~0.3 V)
    m1.vgs = VCM - vs1
    vd1 = vs1 + max(m1.vdsat, 0.1) + M1_MARGIN   # weak inversion: saturated above ~4 UT
    m2.vgs += body(vd1)
    vbnc = vd1 + m2.vgs
    vsd4 = m4.vdsat + M4_MARGIN
    m3.vgs += body(vsd4)
    vbpc = VDD - vsd4 - m3.vgs
    gmn = gm_id_for_vgs("nfet", 2.0, vbnc, corner)
    dv["mbnc"] = _size(Dev("mbnc", "nfet", 2.0, gmn, 10e-6, "vbnc diode", sat_check=False), corner)
    gmp = gm_id_for_vgs("pfet", 2.0, VDD - vbpc, corner)
    dv["mbpc"] = _size(Dev("mbpc", "pfet", 2.0, gmp, 10e-6, "vbpc diode", sat_check=False), corner)
    for d in dv.values():
        d.nf = max(1, int(math.ceil(d.w / 10.0)))

    # CMFB balance: at vocm = vcm the diode mc3 carries I_CMFB/2 at |VDS| = its VGS (~1.2 V)
    # while each m4 unit sits at vsd4 (~0.3 V).  Channel-length modulation (gds/ID =
    # (gm/ID)/(gm/gds) from the table) makes m4 give less current per unit; the anti-latch
    # 2 uA adds to what m4 must carry.  Width-correct m4 so the loop balances at zero error.
    lam_p = m4.gm_id / m4.gm_gds
    need = (I1 + 2e-6) / (m4.m * dv["mc3"].i_d)
    clm = 1 + lam_p * (dv["mc3"].vgs - vsd4)
    m4.w = round(dv["mc3"].w * need * clm, 2)
    m4.nf = max(1, int(math.ceil(m4.w / 10.0)))
    D.figures_pre = dict(m4_clm_correction=clm, m4_ratio_correction=need)
    # expected |VDS| per device (used for the saturation check and the table)
    m5 = dv["m5"]
    v1 = m5.vgs                                 # stage-1 output CM (set by stage 2)
    m1.vds, m2.vds = vd1 - vs1, v1 - vd1
    m3.vds, m4.vds = (VDD - vsd4) - v1, vsd4
    dv["mt"].vds = vs1
    m5.vds, dv["m6"].vds = VCM, VDD - VCM
    vsc = vs1                                   # mc1 matches m1: the CMFB tail sits at the tail's VDS
    dv["mct"].vds = vsc
    dv["mc1"].vds = (VDD - dv["mc3"].vgs) - vsc
    for k in ("mb0", "mbnc", "mbp2", "mbpc", "mc3"):
        dv[k].vds = dv[k].vgs
    dv["mbn2"].vds = VDD - dv["mbp2"].vgs
    dv["mbn3"].vds = 0.05                       # triode half of the composite
    dv["mbn3s"].vds = vbpc - dv["mbn3"].vds
    dv["mbp3"].vds = VDD - vbnc
    dv["msd"].vds = dv["msd"].vgs
    dv["msp"].vds = VDD - dv["msd"].vgs
    dv["msn"].vds = v1
    D.devs = dv

    # compensation
    gm1, gm2 = m1.gm, m5.gm
    Cc = gm1 / (2 * math.pi * ugb_target)
    # MIM unit: square, <= 30 um side; C = 2 fF/um2 (w+0.15)^2 per unit
    n = max(1, int(math.ceil(Cc / (2e-15 * 30.15 ** 2))))
    side = math.sqrt(Cc / n / 2e-15) - 0.15
    D.cc_m, D.cc_wl = n, round(side, 2)
    D.cc_pf = n * 2e-15 * (D.cc_wl + 0.15) ** 2 * 1e12
    Cc = D.cc_pf * 1e-12
    Cpar = 0.3e-12
    D.rz = RZ_GM2 / gm2
    # one 1p41 resistor: rz = head + 325 l / 1.41 (m > 1 is ignored by the kit subckt, see RZ_GM2)
    D.rz_l = round((D.rz - HEAD_1P41) * 1.41 / RES_SHEET, 3)
    # CM sense resistors: 100 kohm each, 0p35, drawn as RS_SEG equal series segments so the
    # layout is a short chain (one 107 um resistor set the height of its row).  Each segment
    # carries its own head resistance: RS_SEG * (HEAD_0P35 + 325 l / 0.35) = 100 kohm.
    # (Series, not m: the kit's res subckt ignores m, see RZ_GM2.)
    D.rs = 100e3
    D.rs_n = RS_SEG
    D.rs_l = round((D.rs / RS_SEG - HEAD_0P35) * 0.35 / RES_SHEET, 2)
    # Cs across each sense resistor: the zero 1/(Rs Cs) cancels the sense pole
    # 1/(Rs (Cs + Cg/2)) that the CMFB gate would otherwise put at ~30 MHz
    D.cs_wl = CS_SIDE

    # figures
    ro = lambda d: d.gm_gds / d.gm
    rout1_n = m2.gm * ro(m2) * ro(m1)
    rout1_p = m3.gm * ro(m3) * ro(m4)
    rout1 = 1 / (1 / rout1_n + 1 / rout1_p)
    rout2 = 1 / (1 / ro(m5) + 1 / ro(dv["m6"]) + 1 / D.rs)
    a1, a2 = gm1 * rout1, gm2 * rout2
    p2 = gm2 / (2 * math.pi * (CL + Cpar))
    fu = gm1 / (2 * math.pi * Cc)
    fz = 1 / (2 * math.pi * Cc * max(D.rz - 1 / gm2, 1e-9))          # LHP zero
    pm = 90 - math.degrees(math.atan(fu / p2)) + math.degrees(math.atan(fu / fz))
    pm_noz = 90 - math.degrees(math.atan(fu / p2)) - math.degrees(math.atan(fu * 2 * math.pi * Cc / gm2))
    i_tot = 2 * I1 + 2 * I2 + I_CMFB + IBIAS + 20e-6 + 10e-6 + 10e-6 + 6e-6
    # thermal noise, input referred, differential: 2 x (4kT gamma / gm1)(1 + gm_loads/gm1)
    gload = dv["m4"].gm
    en_th = math.sqrt(2 * 4 * KT * (2 / 3) / gm1 * (1 + gload / gm1))
    D.figures = dict(
        gm1_ms=gm1 * 1e3, gm2_ms=gm2 * 1e3, a1_db=20 * math.log10(a1), a2_db=20 * math.log10(a2),
        dc_gain_db=20 * math.log10(a1 * a2), ugb_mhz=fu / 1e6, p2_mhz=p2 / 1e6,
        pm_deg_rz=pm, pm_deg_rz_shorted=pm_noz, cc_pf=D.cc_pf, rz_ohm=D.rz,
        power_mw=i_tot * VDD * 1e3, slew_vus=min(2 * I1 / Cc, I2 / (CL + Cc)) * 1e-6,
        noise_thermal_nv=en_th * 1e9, v1_cm=v1, vbnc=vbnc, vbpc=vbpc,
        swing_top=VDD - dv["m6"].vdsat, swing_bottom=m5.vdsat,
        swing_vpp_max=2 * ((VDD - dv["m6"].vdsat) - m5.vdsat),
        headroom_v1_low=v1 - (vd1 + m2.vdsat), headroom_v1_high=(VDD - vsd4 - m3.vdsat) - v1,
        **D.figures_pre,
    )
    D.notes = [
        f"gm/ID source: {SOURCE['tables']}",
        "stage-2 current per side (240 uA) chosen from the power budget and the output pole",
        "Rz: one res_high_po_1p41, 2.25/gm2; it tracks the poly sheet (+-14 %), not"
        " gm2, so at some corners the zero moves to the RHP far out (>1 GHz): PM measured per corner",
        "noise: flicker dominates at 1 MHz (kit-notes: 7.7 nV/rtHz for one 80/1 nfet at 60 uA);"
        " the thermal floor above is what the sizes can promise, the noise bench measures the rest",
    ]
    return D


def report(inputs=None) -> str:
    D = design(inputs)
    out = ["Op-amp hand analysis (tt, 27 C, 1.8 V)", ""]
    out.append(f"{'dev':5s} {'type':4s} {'W um':>7s} {'L':>4s} {'m':>3s} {'nf':>3s} {'ID uA':>7s} "
               f"{'gm/ID':>6s} {'gm uS':>7s} {'|VGS|':>6s} {'Vdsat':>6s} {'|VDS|':>6s} region  role")
    for d in D.devs.values():
        reg = "sat" if d.vds >= d.vdsat + 0.05 else ("EDGE" if d.sat_check else "triode")
        out.append(f"{d.name:5s} {d.kind[0]:4s} {d.w:7.2f} {d.L:4g} {d.m:3d} {d.nf:3d} {d.i_d*1e6:7.1f} "
                   f"{d.gm_id:6.1f} {d.gm*1e6:7.1f} {d.vgs:6.3f} {d.vdsat:6.3f} {d.vds:6.3f} {reg:7s} {d.role}")
    out.append("")
    out.append(f"Cc = {D.cc_pf:.2f} pF ({D.cc_m} x MIM {D.cc_wl} x {D.cc_wl} um); "
               f"Rz = {D.rz:.0f} ohm (res_high_po_1p41 l={D.rz_l}); "
               f"CM sense R = {D.rs/1e3:.0f} kohm ({D.rs_n} x res_high_po_0p35 l={D.rs_l} in series)")
    for k, v in D.figures.items():
        out.append(f"  {k:22s} {v:10.3f}")
    out.append("Margins: ID within +-25 % of the table; |VDS| >= Vdsat + 50 mV (diode-connected devices excepted).")
    out += ["note: " + n for n in D.notes]
    return "\n".join(out)


if __name__ == "__main__":
    print(report())
