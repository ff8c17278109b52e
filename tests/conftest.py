"""Shared helpers for loutick's tests: the project on sys.path, and the known-answer cases."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def load_case(name):
    """(t, values) of a CSV case written by tests/cases/make_cases.py; a missing file fails."""
    path = CASES / name
    if not path.is_file():
        raise FileNotFoundError(f"test case {path} is missing: run python3 tests/cases/make_cases.py")
    data = np.loadtxt(path, delimiter=",", comments="#", skiprows=3)
    return data[:, 0], data[:, 1]


@pytest.fixture
def case():
    return load_case


@pytest.fixture
def cases_dir():
    return CASES


def post_figures(post, case, tmp_path, capsys, as_name, vdd=1.8):
    """Copy a case to a run folder under the name its deck writes, run the plain deck's post command
    (loutick.benches.POSTS[post]) there, and return ({figure: value} of its `name = value` lines, its
    whole output)."""
    from loutick import benches
    shutil.copy(CASES / case, tmp_path / as_name)
    benches.POSTS[post](str(tmp_path), vdd)
    out = capsys.readouterr().out
    figs = {}
    for line in out.splitlines():
        if " = " in line and ":" not in line:
            k, v = line.split(" = ")
            figs[k.strip()] = float(v)
    return figs, out
