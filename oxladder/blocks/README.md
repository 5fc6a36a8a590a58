# Blocks

Each block is a package `oxladder/blocks/<name>/` holding, side by side:

- `generator.py` — `generate(inputs, faults=()) -> oxladder.netlist.Circuit` (and the functions it uses).
  Kit devices only (`Circuit.nfet/pfet/res/mim/pnp`, sub-circuit `inst`); no ideal element.
  Sizes come from the block's hand analysis (`hand.py`), not from bare constants.
- `hand.py` — the block's hand analysis as code; `report() -> str` prints its table.
- `benches/*.spice` — ngspice control decks with `${NAME}` parameters. The runner fills
  `${LIB} ${TEMP} ${VDD} ${DUT} ${SEEDS} ${COND}` plus the bench's own parameters; the deck
  prints each figure as `echo RESULT <name> $&<vector>` (one line per sample in Monte Carlo).
- `layout.py` — the Magic Tcl writer; `signoff.py` — the block's sign-off view (what the shared
  sign-off stage checks and which sub-circuit the extraction stands in for).
- `__init__.py` — `benches(inputs, faults=()) -> [(runner.Bench, [Condition, ...]), ...]`,
  which the shared flow (`oxladder/flow.py`) calls; the flow knows nothing else of the block.

Faults are named variants the generator produces (`faults=("miller_r_short",)`), never
hand-edited copies. Spec rows live in `oxladder/spec/spec.yaml`, matched by
(block, bench name, RESULT name).
