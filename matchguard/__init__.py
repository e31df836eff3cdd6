"""matchguard: the RF measurements of the matchguard LNA benches (numpy and scipy only).

touchstone  Touchstone v1 and ngspice wrdata S-parameter readers
rf          Rollett K, |delta|, dB, exact-frequency and worst-case picks
noise       NF from ngspice .noise
settle      start-up settle time
supply      supply rejection from a 3-port
post        the benches' post step: python3 -m matchguard.post KIND
"""
