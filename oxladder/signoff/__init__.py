"""Shared layout sign-off layer: Magic Tcl writer, DRC, LVS, PEX and layout checks.

Nothing here knows a block's internals: a block's layout writer builds a
:class:`oxladder.signoff.magic.Cell`, and the functions in ``drc``, ``lvs``,
``pex`` and ``rings`` judge the GDS/.mag it produced.
"""
