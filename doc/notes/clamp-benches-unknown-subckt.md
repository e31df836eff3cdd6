# ramp and leakage benches: unknown subckt clamp

**Failure.** `signoff sim signoff/matchguard.toml ramp --corner tt --samples 0` stopped with
"unknown subckt: xclamp vclamp 0 clamp", and leakage likewise, already on the branch's base commit.

**Cause.** The benches instantiate the clamp cell alone, and signoff supplies only listed cells.
Since the library lists `core` and `decap`, no netlist defines `clamp`.

**Fix.** Both decks included `../circuit/clamp.sp` and simulated the clamp's schematic. Since the
core is drawn, they instantiate `core` with only its pad rail powered, so the rows follow the
drawn core's extraction; signoff marks the leakage row "met" rather than "met on the schematic",
because that deck uses no schematic cell.
