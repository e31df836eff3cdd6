"""The ngspice set-up that the sizing scripts share: a .spiceinit for the IHP SG13G2 kit."""
from __future__ import annotations

import os
from pathlib import Path


def write_spiceinit(folder: Path) -> None:
    """Write a .spiceinit in `folder` that loads the kit's OSDI models and finds its model files."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    init = [f"osdi '{pdk}/osdi/{o}.osdi'" for o in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    init.append(f"setcs sourcepath = ( $sourcepath {pdk}/models )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
