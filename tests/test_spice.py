"""The ngspice runner: one tiny real deck, failing decks, and broken output files."""
import shutil

import numpy as np
import pytest

from conftest import CASES
from loutick import measure, spice
from loutick.spice import SimError

VECS = ["v(clkout)", "i(vdd)"]

CELLS = """* a kit inverter's pull-down on a resistor load
.subckt tinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rl vdd y 100k
.ends
"""
TOP = """* a top cell that only wires the one block
.subckt tinytop a y vdd vss
xi a y vdd vss tinv
.ends
"""
BODY = """Vdd vdd 0 1.8
Vin a 0 pulse(0 1.8 100n 2n 2n 248n 500n)
x1 a y vdd 0 tinytop
cl y 0 10f
"""


@pytest.fixture
def tiny(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "top.spice").write_text(TOP)
    return spice.Environment.local("tt", netlist=tmp_path / "cells.spice", top=tmp_path / "top.spice",
                                   dir=tmp_path / "run")


# -- a real run -----------------------------------------------------------------------------------

def test_tiny_inverter_runs_and_reads_back(tiny):
    assert tiny.corner == "tt" and tiny.vdd == 1.8 and tiny.temp == 27.0
    res = spice.run(tiny, "inv", BODY, ["tran 1n 2u 0 1n"], ["v(y)", "v(a)", "i(vdd)"])
    assert res.t[0] == 0.0 and res.t[-1] == pytest.approx(2e-6)
    assert set(res.v) == {"v(y)", "v(a)", "i(vdd)"}
    y, a = res.v["v(y)"], res.v["v(a)"]
    # the input's 2 MHz, 50% duty comes out inverted at the same frequency
    assert measure.frequency_mhz(res.t, y, 1.8, 0.2e-6, 2e-6) == pytest.approx(2.0, rel=1e-3)
    assert measure.duty_pct(res.t, y, 1.8, 0.2e-6, 2e-6) == pytest.approx(50.0, abs=3)
    # input high 102 to 350 ns in every 500 ns: output low then, high in between
    assert np.interp([0.3e-6, 0.8e-6, 1.3e-6], res.t, a) == pytest.approx([1.8] * 3)
    assert np.all(np.interp([0.3e-6, 0.8e-6, 1.3e-6], res.t, y) < 0.2)
    assert np.all(np.interp([0.5e-6, 1.0e-6, 1.5e-6], res.t, y) > 1.7)
    # the supply delivers ~18 uA half the time, as a negative i(vdd) (ngspice's sign)
    assert measure.average_ua(res.t, res.v["i(vdd)"], 0.1e-6, 1.6e-6) == pytest.approx(-9.0, rel=0.1)
    deck = (tiny.dir / "inv.sp").read_text()
    assert "set num_threads=1" in deck
    assert deck.index(str(tiny.header)) < deck.index(str(tiny.netlist)) < deck.index("top.spice")
    assert (tiny.dir / "inv.log").is_file() and (tiny.dir / "inv.dat").is_file()
    assert ".temp 27" in (tiny.dir / "header.spice").read_text()


def test_unknown_subcircuit_raises(tiny):
    with pytest.raises(SimError, match="unknown subckt|exited"):
        spice.run(tiny, "bad", BODY + "x2 a z vdd 0 nosuchcell\n", ["tran 1n 1u"], ["v(y)"])


def test_unknown_vector_raises(tiny):
    with pytest.raises(SimError, match="no such vector|no data saved"):
        spice.run(tiny, "badvec", BODY, ["tran 1n 1u"], ["v(nosuchnode)"])


def test_a_stale_data_file_is_never_read(tiny):
    tiny.dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "good.dat", tiny.dir / "stale.dat")
    with pytest.raises(SimError):
        spice.run(tiny, "stale", BODY + "x2 a z vdd 0 nosuchcell\n", ["tran 1n 1u"], ["v(y)"])
    assert not (tiny.dir / "stale.dat").exists()


def test_time_out_raises(tiny):
    with pytest.raises(SimError, match="time-out"):
        spice.run(tiny, "slow", BODY, ["tran 0.01n 2u 0 0.01n"], ["v(y)"], timeout=0.05)


def test_missing_inputs_raise(tiny, tmp_path):
    for field in ("header", "netlist", "top"):
        env = spice.Environment(**{**tiny.__dict__, field: tmp_path / "missing.spice"})
        with pytest.raises(SimError, match="missing"):
            spice.run(env, "x", BODY, ["tran 1n 1u"], ["v(y)"])


def test_bad_run_arguments_raise(tiny):
    with pytest.raises(SimError, match="no vectors"):
        spice.run(tiny, "x", BODY, ["tran 1n 1u"], [])
    with pytest.raises(SimError, match="one name"):
        spice.run(tiny, "x", BODY, ["tran 1n 1u"], ["v(y) v(a)"])
    with pytest.raises(SimError, match="run name"):
        spice.run(tiny, "../x", BODY, ["tran 1n 1u"], ["v(y)"])


# -- environments ---------------------------------------------------------------------------------

GOOD_ENV = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": "/d",
            "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "-40",
            "SIGNOFF_SEED": ""}


def test_environment_from_signoff_variables():
    env = spice.Environment.from_env(GOOD_ENV)
    assert (env.corner, env.vdd, env.temp, env.seed) == ("ss_cold", 1.71, -40.0, None)
    assert str(env.header) == "/h.spice" and str(env.dir) == "/d"
    assert env.top == spice.ROOT / "ip" / "loutick.spice"
    assert spice.Environment.from_env({**GOOD_ENV, "SIGNOFF_SEED": "7"}).seed == 7
    assert spice.Environment.from_env({k: v for k, v in GOOD_ENV.items()
                                       if k != "SIGNOFF_SEED"}).seed is None


@pytest.mark.parametrize("key", [k for k in GOOD_ENV if k != "SIGNOFF_SEED"])
def test_environment_missing_variable_raises(key):
    with pytest.raises(SimError, match=key):
        spice.Environment.from_env({k: v for k, v in GOOD_ENV.items() if k != key})
    with pytest.raises(SimError, match=key):
        spice.Environment.from_env({**GOOD_ENV, key: "  "})


@pytest.mark.parametrize("key,value", [("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_VDD", "nan"),
                                       ("SIGNOFF_VDD", "-1.8"), ("SIGNOFF_TEMP", "hot"),
                                       ("SIGNOFF_SEED", "x1")])
def test_environment_unparsable_value_raises(key, value):
    with pytest.raises(SimError, match=key):
        spice.Environment.from_env({**GOOD_ENV, key: value})


def test_local_joins_the_five_blocks_in_order(tmp_path, monkeypatch):
    ip = tmp_path / "ip"
    ip.mkdir()
    for b in spice.BLOCKS:
        (ip / f"{b}.spice").write_text(f".subckt {b} a b\n.ends\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    env = spice.Environment.local("ff_hot", dir=tmp_path / "run")
    text = env.netlist.read_text()
    assert [text.index(f".subckt {b} ") for b in spice.BLOCKS] == \
        sorted(text.index(f".subckt {b} ") for b in spice.BLOCKS)
    assert (env.vdd, env.temp) == (1.89, 105.0)
    assert ".temp 105" in env.header.read_text()


def test_local_with_a_missing_block_raises(tmp_path, monkeypatch):
    ip = tmp_path / "ip"
    ip.mkdir()
    for b in spice.BLOCKS[:-1]:
        (ip / f"{b}.spice").write_text(f".subckt {b} a b\n.ends\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(SimError, match="div2.spice is missing"):
        spice.Environment.local("tt", dir=tmp_path / "run")


def test_local_unknown_corner_raises(tmp_path):
    with pytest.raises(SimError, match="unknown corner"):
        spice.Environment.local("typical", netlist=tmp_path / "n.spice", dir=tmp_path)


# -- output files ---------------------------------------------------------------------------------

def test_read_good_dat():
    t, v = spice.read_dat(CASES / "good.dat", VECS)
    assert t == pytest.approx([0.0, 1e-9, 2e-9])
    assert v["v(clkout)"] == pytest.approx([0.0, 0.9, 1.8])
    assert v["i(vdd)"] == pytest.approx([-1e-6, -2e-6, -3e-6])


@pytest.mark.parametrize("name,message", [
    ("missing.dat", "no data file"),
    ("empty.dat", "empty"),
    ("header_only.dat", "no data rows"),
    ("nonnumber.dat", "not a number"),
    ("nan.dat", "NaN"),
    ("wrong_columns.dat", "line 3: 2 columns, expected 3"),
    ("wrong_header.dat", "header has 2 columns, expected 3"),
    ("decreasing.dat", "does not increase"),
])
def test_broken_dat_raises(name, message):
    with pytest.raises(SimError, match=message):
        spice.read_dat(CASES / name, VECS)


def test_log_errors_are_found():
    assert spice.log_errors("Note: ok\nError: unknown subckt: x1\n") == ["Error: unknown subckt: x1"]
    assert spice.log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert spice.log_errors("warning: singular matrix:  check node y\n")
    assert spice.log_errors("Circuit: loutick ngspice run\nNo. of Data Rows : 7\nngspice-45 done\n") == []


def test_bench_main_exits_non_zero_on_failure(capsys):
    def fails():
        raise SimError("ngspice exited with 1")

    def mis():
        raise measure.MeasureError("no whole period")

    assert spice.bench_main(fails) == 1
    assert spice.bench_main(mis) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert spice.bench_main(lambda: None) == 0


def test_figure_prints_and_rejects_non_numbers(capsys):
    spice.figure("f_mhz", 2.0004)
    assert capsys.readouterr().out == "f_mhz = 2\n"
    spice.figure("code", 1, "{:.0f}")
    assert capsys.readouterr().out == "code = 1\n"
    for bad in (float("nan"), None, "fast"):
        with pytest.raises(SimError):
            spice.figure("x", bad)
