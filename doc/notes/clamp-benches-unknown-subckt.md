# ramp and leakage benches: unknown subckt clamp

**Failure.** `signoff sim signoff/matchguard.toml ramp --corner tt --samples 0` stopped with
"unknown subckt: xclamp vclamp 0 clamp", and leakage likewise, already on the branch's base commit.

**Cause.** The benches instantiate the clamp cell alone, and signoff supplies only listed cells.
Since the library lists `core` and `decap`, no netlist defines `clamp`.

**Fix.** Both decks include `../circuit/clamp.sp`. They simulate the clamp's schematic, also once
the core is drawn, and signoff marks the leakage row "met" rather than "met on the schematic",
because the deck uses no listed cell. Whether these rows move to the drawn core is the lead's
decision.
