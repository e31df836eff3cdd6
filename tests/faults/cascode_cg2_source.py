# Deliberate test bug (the build step of the planted fault cascode_cg2_source); never run it on the design.
# The fault's patch moves Cg2's bottom plate from vss to x, M2's source, in circuit/cascode.sp.
# The core is simulated from its extraction, so this step makes the same change in the copy's
# extracted netlist, where M2's source is xc, the cascode node's end of the input pair's
# resistance network. It exits non-zero if Cg2 or that node is not found.
import re
import sys
from pathlib import Path

netlist = Path("build/extract/core.spice")
text = netlist.read_text()

cg2 = re.compile(r"^(X\S+ vg2) vss (cap_cmim w=4e-05 l=4e-05.*)$", re.M)
cascode = re.findall(r"^R\S+ (?:xc \S+|\S+ xc) ", text, re.M)
if not cascode or len(cg2.findall(text)) != 1:
    sys.exit(f"cascode_cg2_source: M2's source xc ({len(cascode)} resistors) or Cg2 not found once in the extracted netlist")
netlist.write_text(cg2.sub(r"\1 xc \2", text))
