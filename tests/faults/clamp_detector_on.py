# Deliberate test bug (the build step of the planted fault clamp_detector_on); never run it on the design.
# The fault's patch exchanges the clamp detector's R1 and C1 in circuit/clamp.sp. The core is
# simulated from its extraction, so this step draws the same slip into the extracted netlist of
# the copy: R1 from x to vss, C1 from vdd to x. It exits non-zero if either device is not found.
import re
import sys
from pathlib import Path

netlist = Path("build/extract/core.spice")
text = netlist.read_text()
r1 = re.compile(r"^(X\S+) vdd x vss (rppd .*b=3.*)$", re.M)
c1 = re.compile(r"^(X\S+) x vss (cap_cmim w=1.3e-05 l=1.3e-05.*)$", re.M)
if len(r1.findall(text)) != 1 or len(c1.findall(text)) != 1:
    sys.exit("clamp_detector_on: R1 or C1 not found once in the extracted netlist")
text = r1.sub(r"\1 x vss vss \2", text)
text = c1.sub(r"\1 vdd x \2", text)
netlist.write_text(text)
