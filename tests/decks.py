import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def case_text(name, include):
    """A deck from tests/cases with its include of a bench file pointed at the project's copy."""
    text = open(os.path.join(HERE, "cases", name)).read()
    relative = f"../../benches/{include}"
    assert relative in text, f"{name} does not include {include}"
    return text.replace(relative, os.path.join(ROOT, "benches", include))


def run_deck(tmp_path, text):
    """Runs ngspice on a deck and returns the result and its "name = number" figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {key: float(value) for key, value in figures.items()}


def run_edited_case(tmp_path, name, include, replace=()):
    """Runs a case deck with each (old, new) of replace made in its text; old must be there."""
    text = case_text(name, include)
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    return run_deck(tmp_path, text)
