"""A signoff configuration with its includes merged in."""

from __future__ import annotations

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name: str, keys=("spec", "corner", "bench")) -> dict[str, list]:
    """The configuration's tables of each key, its includes' first, in include order."""
    path = ROOT / name
    if not path.is_file():
        raise FileNotFoundError(f"{name}: no such configuration")
    data = tomllib.loads(path.read_text())
    merged: dict[str, list] = {key: [] for key in keys}
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        for key, rows in load(inc, keys).items():
            merged[key] += rows
    for key in merged:
        merged[key] += data.get(key, [])
    return merged
