"""The committed test inputs are exactly what tests/cases/make_cases.py writes."""
import importlib.util

from conftest import CASES


def test_cases_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    written = mod.write_all(tmp_path)
    assert written
    for path in written:
        committed = CASES / path.name
        assert committed.is_file(), f"{committed} is missing: run python3 tests/cases/make_cases.py"
        assert committed.read_text() == path.read_text(), f"{path.name} differs from its generator"
        assert committed.stat().st_size < 50_000, f"{path.name} is too large to commit"
