"""The Makefile keeps signoff's exit status: no recipe pipes signoff into another command."""

import re

from conftest import ROOT


def test_no_recipe_pipes_signoff():
    text = re.sub(r"\\\n", " ", (ROOT / "Makefile").read_text())
    piped = [line.strip() for line in text.splitlines()
             if re.search(r"\bsignoff (sim|run)\b[^|;&]*\|(?!\|)", line)]
    assert not piped, f"the pipe's status is its last command's: {piped}"
