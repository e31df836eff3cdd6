# Deliberate test bug (the build step of the planted fault cascode_cg2_source); never run it on the design.
# The fault's patch moves Cg2's bottom plate from vss to x, M2's source, in circuit/cascode.sp.
# The core is simulated from its extraction, so this step makes the same change in the copy's
# extracted netlist, where x has an extracted name: the net that M2's fingers (gate vg2, one side
# on d) share. It exits non-zero if Cg2 or that net is not found once.
import re
import sys
from pathlib import Path

netlist = Path("build/extract/core.spice")
text = netlist.read_text()

sources = set()
for d1, gate, d2 in re.findall(r"^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_nmos ", text, re.M):
    if gate == "vg2" and "d" in (d1, d2):
        sources.add(d2 if d1 == "d" else d1)
cg2 = re.compile(r"^(X\S+ vg2) vss (cap_cmim w=4e-05 l=4e-05.*)$", re.M)
if len(sources) != 1 or len(cg2.findall(text)) != 1:
    sys.exit(f"cascode_cg2_source: M2's source net ({sorted(sources)}) or Cg2 not found once in the extracted netlist")
source = sources.pop().replace("\\", "\\\\")
netlist.write_text(cg2.sub(rf"\1 {source} \2", text))
