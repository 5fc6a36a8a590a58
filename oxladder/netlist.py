"""One circuit description, two netlist back-ends.

Generators describe a circuit once with :class:`Circuit` (kit devices and
sub-circuit instances only, so nothing ideal can enter a block).  The same
object is emitted either through Hdl21 + sky130-hdl21 (when they import and
OXLADDER_BACKEND is not ``spice``) or as plain SPICE text.  Both emit the same
devices, nets, models and sizes; ``tests/test_netlist_backends.py`` holds
them to that and to the same operating point.

Sizes are plain numbers in um: the kit library sets ``.option scale=1.0u``.

sky130-hdl21 7.0.0 pitfalls (kit-notes) and how this module avoids each:
- a family-less ``h.Nmos`` maps to nfet_20v0: we never use ``h.Nmos``; the
  kit device is picked by its exact model name from ``prim_dicts.xtors``.
- unit prefixes (``1*µ`` -> ``1u``): we pass plain floats.
- ``mult=N`` alone does not multiply: we pass ``m=N`` and ``mult=N``.
- ``ThreeTerminalResistor`` drops l: we use ``prim_dicts.ress`` with
  ``Sky130PrecResParams(l=...)``.
- MIM ``mf`` is ignored by ngspice: the Hdl21 text is post-processed so the
  multiplier is emitted as ``m=``.
"""
from __future__ import annotations

import io
import os
import re
from dataclasses import dataclass, field

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
PNP_SIZES = ("3p40", "0p68")

# nfet_01v8/pfet_01v8 bins (kit-notes): outside them ngspice dies with no
# device name, so sizes are checked here where the name is known.
MOS_L_RANGE = (0.15, 20.2)
MOS_WF_RANGE = {NFET: (0.42, 1010.0), PFET: (0.42, 1010.0)}

# Source/drain geometry expressions, identical in both back-ends (the same
# ones sky130-hdl21 uses as defaults).
MOS_GEOM = {
    "ad": "int((nf+1)/2) * w/nf * 0.29",
    "as": "int((nf+2)/2) * w/nf * 0.29",
    "pd": "2*int((nf+1)/2) * (w/nf + 0.29)",
    "ps": "2*int((nf+2)/2) * (w/nf + 0.29)",
    "nrd": "0.29 / w",
    "nrs": "0.29 / w",
}


class NetlistError(ValueError):
    pass


def _num(x: float) -> str:
    """Plain number text, no unit prefix (scale=1u in the kit lib)."""
    return format(float(x), ".6g")


@dataclass
class Device:
    name: str          # instance name without the leading 'x'
    model: str         # full kit model name
    kind: str          # mos | res | mim | pnp
    pins: list         # ordered (pin, net) pairs in the model's order
    params: dict       # name -> number


@dataclass
class Instance:
    name: str
    circuit: "Circuit"
    conns: dict        # port -> net


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    # ---- kit devices -------------------------------------------------
    def _mos(self, model, name, d, g, s, b, w, l, nf, m):
        lo, hi = MOS_L_RANGE
        if not (lo <= l <= hi):
            raise NetlistError(f"{self.name}.{name}: L={l} um outside {lo}-{hi} um")
        wf = w / nf
        flo, fhi = MOS_WF_RANGE[model]
        if not (flo <= wf <= fhi):
            raise NetlistError(f"{self.name}.{name}: W/finger={wf:.3g} um outside {flo}-{fhi} um")
        self.devices.append(Device(name, model, "mos",
                                   [("d", d), ("g", g), ("s", s), ("b", b)],
                                   {"w": w, "l": l, "nf": int(nf), "m": int(m)}))

    def nfet(self, name, d, g, s, b, w, l, nf=1, m=1):
        """nfet_01v8; w is the total width over all fingers (ngbehavior=hsa)."""
        self._mos(NFET, name, d, g, s, b, w, l, nf, m)

    def pfet(self, name, d, g, s, b, w, l, nf=1, m=1):
        self._mos(PFET, name, d, g, s, b, w, l, nf, m)

    def res(self, name, p, n, sub, l, width="1p41", m=1):
        """res_high_po of a fixed kit width; l is the body length in um."""
        if width not in RES_WIDTHS:
            raise NetlistError(f"{self.name}.{name}: res_high_po width {width} not in {RES_WIDTHS}")
        if l <= 0:
            raise NetlistError(f"{self.name}.{name}: resistor length {l} <= 0")
        if int(m) != 1:
            # measured: the kit's res_high_po_<w> subckt ignores m (and mult only scales
            # mismatch), so m=2 silently simulates ONE resistor while the layout draws two
            raise NetlistError(f"{self.name}.{name}: res_high_po m={m} is ignored by ngspice; "
                               "draw separate instances")
        self.devices.append(Device(name, f"sky130_fd_pr__res_high_po_{width}", "res",
                                   [("p", p), ("n", n), ("b", sub)], {"l": l, "m": int(m)}))

    def mim(self, name, top, bot, w, l, m=1):
        """cap_mim_m3_1: C = 2 fF/um2 (w+0.15)(l+0.15) per unit, times m."""
        if w <= 0 or l <= 0:
            raise NetlistError(f"{self.name}.{name}: MIM size must be positive")
        self.devices.append(Device(name, MIM, "mim", [("c0", top), ("c1", bot)],
                                   {"w": w, "l": l, "m": int(m)}))

    def pnp(self, name, c, b, e, size="3p40", m=1):
        if size not in PNP_SIZES:
            raise NetlistError(f"{self.name}.{name}: pnp_05v5 size {size} not in {PNP_SIZES}")
        self.devices.append(Device(name, f"sky130_fd_pr__pnp_05v5_W{size}L{size}", "pnp",
                                   [("c", c), ("b", b), ("e", e)], {"m": int(m)}))

    def inst(self, name, circuit: "Circuit", **conns):
        missing = set(circuit.ports) - set(conns)
        extra = set(conns) - set(circuit.ports)
        if missing or extra:
            raise NetlistError(f"{self.name}.{name}: ports missing {sorted(missing)} extra {sorted(extra)}")
        self.instances.append(Instance(name, circuit, conns))

    # ---- queries -------------------------------------------------------
    def nets(self) -> set:
        out = set(self.ports)
        for d in self.devices:
            out |= {n for _, n in d.pins}
        for i in self.instances:
            out |= set(i.conns.values())
        return out

    def hierarchy(self) -> list:
        """Sub-circuits, leaves first, each once."""
        seen, order = set(), []

        def walk(c):
            for i in c.instances:
                walk(i.circuit)
            if c.name not in seen:
                seen.add(c.name)
                order.append(c)
        walk(self)
        return order


# ---------------------------------------------------------------------------
# plain SPICE back-end
def _plain_device(d: Device) -> str:
    nets = " ".join(n for _, n in d.pins)
    p = dict(d.params)
    if d.kind == "mos":
        items = [f"w={_num(p['w'])}", f"l={_num(p['l'])}", f"nf={p['nf']}"]
        items += [f"{k}='{v}'" for k, v in MOS_GEOM.items()]
        items += ["sa=0", "sb=0", "sd=0", f"mult={p['m']}", f"m={p['m']}"]
    elif d.kind == "res":
        items = [f"l={_num(p['l'])}", f"mult={p['m']}", f"m={p['m']}"]
    elif d.kind == "mim":
        items = [f"w={_num(p['w'])}", f"l={_num(p['l'])}", f"m={p['m']}"]
    else:
        items = [f"m={p['m']}"]
    return f"x{d.name} {nets} {d.model} " + " ".join(items)


def _plain(top: Circuit) -> str:
    out = [f"* {top.name}: generated by oxladder (plain SPICE back-end)"]
    for c in top.hierarchy():
        out.append(f".subckt {c.name} " + " ".join(c.ports))
        for d in c.devices:
            out.append(_plain_device(d))
        for i in c.instances:
            out.append(f"x{i.name} " + " ".join(i.conns[p] for p in i.circuit.ports) + f" {i.circuit.name}")
        out.append(f".ends {c.name}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# Hdl21 back-end
def hdl21_available() -> bool:
    if os.environ.get("OXLADDER_BACKEND", "").lower() == "spice":
        return False
    try:
        import hdl21  # noqa: F401
        import sky130_hdl21  # noqa: F401
        return True
    except ImportError:     # not installed (the specification's fallback); any other error stands
        return False


def _hdl21(top: Circuit) -> str:
    import hdl21 as h
    from sky130_hdl21.primitives import prim_dicts as pd
    from sky130_hdl21.pdk_data import (MosParams, Sky130BipolarParams,
                                       Sky130MimParams, Sky130PrecResParams)

    def xtor(model):
        return [v for v in pd.xtors.values() if v.name == model][0]

    res_by_model = {v.name: v for v in pd.ress.values()}
    bjt_by_model = {v.name: v for v in pd.bjts.values()}
    mods = {}
    for c in top.hierarchy():
        m = h.Module(name=c.name)
        sig = {}
        for p in c.ports:
            sig[p] = m.add(h.Port(name=p))
        for n in sorted(c.nets() - set(c.ports)):
            sig[n] = m.add(h.Signal(name=n))
        for d in c.devices:
            p = d.params
            conns = {pin: sig[net] for pin, net in d.pins}
            if d.kind == "mos":
                # m and mult both: mult alone only scales mismatch (kit-notes)
                prm = MosParams(w=float(p["w"]), l=float(p["l"]), nf=p["nf"], m=p["m"], mult=p["m"])
                inst = xtor(d.model)(prm)(**conns)
            elif d.kind == "res":
                prm = Sky130PrecResParams(l=float(p["l"]), m=p["m"], mult=p["m"])
                inst = res_by_model[d.model](prm)(**{"p": conns["p"], "n": conns["n"], "b": conns["b"]})
            elif d.kind == "mim":
                # mf is re-emitted as m= below: ngspice ignores mf (kit-notes)
                prm = Sky130MimParams(w=float(p["w"]), l=float(p["l"]), mf=p["m"])
                inst = pd.caps["MIM_M3"](prm)(p=conns["c0"], n=conns["c1"])
            else:
                inst = bjt_by_model[d.model](Sky130BipolarParams(m=p["m"]))(**conns)
            m.add(inst, name=f"{d.name}")
        for i in c.instances:
            inst = mods[i.circuit.name]()(**{p: sig[n] for p, n in i.conns.items()})
            m.add(inst, name=i.name)
        mods[c.name] = m
    buf = io.StringIO()
    h.netlist(mods[top.name], buf, fmt="spice")
    return _hdl21_fixups(buf.getvalue(), top)


def _hdl21_fixups(text: str, top: Circuit) -> str:
    # vlsirtools writes one element over several '+' lines: join them.
    text = re.sub(r"\n\+", " ", text)
    text = re.sub(r"mf='([^']*)'", r"m='\1'", text)  # MIM multiplier, see above
    return f"* {top.name}: generated by oxladder (Hdl21 back-end)\n" + text


def emit(top: Circuit, backend: str | None = None) -> tuple[str, str]:
    """Return (backend used, SPICE text)."""
    if backend is None:
        backend = "hdl21" if hdl21_available() else "spice"
    if backend == "hdl21":
        return backend, _hdl21(top)
    return "spice", _plain(top)


# ---------------------------------------------------------------------------
def parse_devices(text: str) -> dict:
    """Flat view of a netlist for comparisons: {(subckt, inst): (model, nets, params)}.

    Parameters are compared as text after quotes and spaces are dropped,
    numbers as floats.
    """
    out, sub = {}, None
    for line in text.splitlines():
        t = line.strip()
        if not t or t.startswith("*"):
            continue
        low = t.lower()
        if low.startswith(".subckt"):
            sub = t.split()[1]
            continue
        if low.startswith(".ends"):
            sub = None
            continue
        if t[0] in "xX":
            toks = re.findall(r"(\S+?)\s*=\s*('[^']*'|\S+)|(\S+)", t)
            pos = [c for a, b, c in toks if c]
            prm = {}
            for a, b, c in toks:
                if a:
                    v = b.strip("'").replace(" ", "")
                    try:
                        v = float(v)
                    except ValueError:
                        pass
                    prm[a.lower()] = v
            out[(sub, pos[0].lower())] = (pos[-1], tuple(pos[1:-1]), prm)
    return out
