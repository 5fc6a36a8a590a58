"""The process kit: its name and where its files lie, read here and nowhere else.

oxladder is built for one kit, sky130A (the specification).  ``$PDK_ROOT`` says where the kits are
(default /opt/pdk) and ``$PDK`` which one (default sky130A); every path into the kit (the
ngspice library, Magic's rc file, the KLayout deck, netgen's setup) is made here from those
two, so a run with another kit name ends at start-up with one line (tools.need("pdk")), not
halfway through a deck.
"""
from __future__ import annotations

import os
from pathlib import Path

SUPPORTED = "sky130A"          # the kit the generators, benches and layout writers are drawn for
DEFAULT_ROOT = "/opt/pdk"


def root() -> Path:
    """$PDK_ROOT: the folder holding the kits."""
    return Path(os.environ.get("PDK_ROOT", DEFAULT_ROOT))


def name() -> str:
    """$PDK: the kit's name (default sky130A)."""
    return os.environ.get("PDK", SUPPORTED) or SUPPORTED


def kit_dir() -> Path:
    return root() / name()


def tech(*parts: str) -> Path:
    """A file under the kit's libs.tech: tech("magic", f"{name()}.magicrc")."""
    return kit_dir().joinpath("libs.tech", *parts)


def spice_lib() -> Path:
    """The combined ngspice model library (kit-notes: never the libs.tech/ngspice one)."""
    return tech("combined", "sky130.lib.spice")


def spinit() -> Path:
    return tech("ngspice", "spinit")


def magicrc() -> Path:
    return tech("magic", f"{name()}.magicrc")


def magic_tech() -> Path:
    return tech("magic", f"{name()}.tech")


def klayout_drc_deck() -> Path:
    return tech("klayout", "drc", f"{name()}_mr.drc")


def netgen_setup() -> Path:
    return tech("netgen", f"{name()}_setup.tcl")


def problem() -> str:
    """Why the kit cannot be used, in one line ('' when it can)."""
    if not kit_dir().is_dir():
        return (f"missing kit: {name()} not found under {root()} "
                f"(set PDK_ROOT to the folder holding {SUPPORTED}, and PDK to {SUPPORTED})")
    if name() != SUPPORTED:
        return f"kit {name()} is not supported: oxladder's circuits and layouts are drawn for {SUPPORTED}"
    if not spice_lib().exists():
        return f"kit {name()} under {root()} has no model library {spice_lib()}"
    return ""
