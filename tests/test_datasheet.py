"""loutick/datasheet.py: the readers of signoff's files and bench logs, the table, and the current and
duty read from a whole-clock run. Known answers, both orders where a worst or least is picked, and
garbled or missing inputs that must fail."""
import hashlib
import json

import numpy as np
import pytest

from loutick import benches, datasheet as ds, spice

VALUES_OK = """row,where,value,unit,netlist
range_low,tt,0.1878,MHz,schematic
range_low,ss_cold,0.0,MHz,schematic
range_low,ff_hot,0.6412,MHz,schematic
idd,tt,6.9584,uA,schematic
"""

TUNE_LOG = """trim code 00: f(1.1 V) 2.103 MHz, f(0.5 V) 0.000 MHz
trim code 10: f(1.1 V) 4.936 MHz, f(0.5 V) 0.188 MHz
code = 2
tune vctrl 0.50 V: 0.0000 MHz, duty nan %
tune vctrl 0.55 V: 0.3460 MHz, duty 49.73 %
tune vctrl 0.60 V: 0.5867 MHz, duty 49.82 %
f_lo_mhz = 0.0000
"""

SUPPLY_LOG = """code = 3
vctrl for 2.0 MHz at code 11: 0.8339 V gives 1.9991 MHz
supply 1.71 V: 1.9879 MHz at vctrl 0.8339 V
supply 1.80 V: 1.9991 MHz at vctrl 0.8339 V
supply 1.89 V: 1.9386 MHz at vctrl 0.8339 V
pushing_pct = 3.028
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# -- values.csv ------------------------------------------------------------------------------------

def test_read_values_reads_every_row(tmp_path):
    rows = ds.read_values(write(tmp_path / "v.csv", VALUES_OK))
    assert [r["row"] for r in rows] == ["range_low"] * 3 + ["idd"]
    assert rows[2]["value"] == pytest.approx(0.6412)
    assert rows[3]["unit"] == "uA" and rows[3]["where"] == "tt"


@pytest.mark.parametrize("text", [
    "",                                                            # empty
    "row,where,value,unit\nidd,tt,6.9,uA\n",                       # a column short
    "row,where,value,unit,netlist\n",                              # header only
    "row,where,value,unit,netlist\nidd,tt,six,uA,schematic\n",     # not a number
    "row,where,value,unit,netlist\nidd,tt,nan,uA,schematic\n",     # not finite
    "row,where,value,unit,netlist\nidd,tt,6.9,uA\n",               # a row short
])
def test_read_values_refuses_a_garbled_file(tmp_path, text):
    with pytest.raises(ds.DatasheetError):
        ds.read_values(write(tmp_path / "v.csv", text))


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(ds.DatasheetError, match="missing"):
        ds.read_values(tmp_path / "none.csv")


# -- bench logs --------------------------------------------------------------------------------------

def test_parse_tune_known_answer():
    code, v, f, d = ds.parse_tune(TUNE_LOG)
    assert code == 2
    assert v.tolist() == [0.5, 0.55, 0.6]
    assert f.tolist() == [0.0, 0.346, 0.5867]
    assert np.isnan(d[0]) and d[2] == pytest.approx(49.82)


@pytest.mark.parametrize("bad", [
    TUNE_LOG.replace("code = 2\n", ""),                                               # no trim code
    TUNE_LOG.replace("code = 2", "code = 5"),                                         # not 2-bit
    TUNE_LOG.replace("0.3460 MHz, duty 49.73", "0.3460 MHz duty 49.73"),              # garbled line
    TUNE_LOG.replace("0.3460 MHz, duty 49.73", "0.3460 MHz, duty nan"),               # f without duty
    TUNE_LOG.replace("tune vctrl 0.60", "tune vctrl 0.52"),                           # VCTRL not rising
    "code = 2\ntune vctrl 0.50 V: 0.1 MHz, duty 50.0 %\n",                            # one point
])
def test_parse_tune_refuses_a_garbled_log(bad):
    with pytest.raises(ds.DatasheetError):
        ds.parse_tune(bad)


def test_parse_supply_known_answer():
    code, v, pts = ds.parse_supply(SUPPLY_LOG)
    assert code == 3 and v == pytest.approx(0.8339)
    assert pts == {1.71: 1.9879, 1.8: 1.9991, 1.89: 1.9386}


@pytest.mark.parametrize("bad", [
    SUPPLY_LOG.replace("supply 1.89 V: 1.9386 MHz at vctrl 0.8339 V\n", ""),           # a supply missing
    SUPPLY_LOG.replace("1.9386 MHz at vctrl 0.8339", "1.9386 MHz at vctrl 0.8000"),   # another VCTRL
    SUPPLY_LOG.replace("at code 11", "at code 10"),                                   # another code
    SUPPLY_LOG.replace("supply 1.71 V: 1.9879 MHz", "supply 1.71 V: 1.9879MHz"),      # garbled
    SUPPLY_LOG.replace("vctrl for 2.0 MHz", "vctrl for 1.0 MHz"),                     # no 2 MHz search
])
def test_parse_supply_refuses_a_garbled_log(bad):
    with pytest.raises(ds.DatasheetError):
        ds.parse_supply(bad)


def test_figures_refuses_a_name_printed_twice():
    assert ds.figures("a = 1\nb = -2.5e-3\nnot a figure\n") == {"a": 1.0, "b": -2.5e-3}
    with pytest.raises(ds.DatasheetError, match="twice"):
        ds.figures("f_mhz = 1\nf_mhz = 2\n")


def test_en_rise_is_the_start_of_the_step():
    deck = "* x\nVEN en_s 0 pwl(0 0 1e-05 0 1.0002e-05 1.8)\nREN en_s en 1k\n"
    assert ds.en_rise(deck) == pytest.approx(1e-05, abs=1e-12)
    # a later step is read as later (not the first breakpoint, not the end of the ramp)
    assert ds.en_rise(deck.replace("1e-05 0 1.0002e-05", "2e-05 0 2.0004e-05")) == pytest.approx(2e-05,
                                                                                                  abs=1e-12)
    assert ds.en_rise("VEN en_s 0 pwl(0 0 5e-07 0 5.02e-07 1.8 9e-06 1.8)\n") == pytest.approx(5e-07, abs=1e-12)


@pytest.mark.parametrize("deck", [
    "VEN en_s 0 pwl(0 1.8 1e-05 1.8 1.0002e-05 0)\n",          # a fall, no rise
    "VEN en_s 0 1.8\n",                                        # not a pwl
    "VEN en_s 0 pwl(0 0 1e-05)\n",                             # odd count
    "* no EN source\n",
    "VEN en_s 0 pwl(0 0 1e-5 1.8)\nVEN en_s 0 pwl(0 0 1e-5 1.8)\n",
])
def test_en_rise_refuses_what_is_not_one_rise(deck):
    with pytest.raises(ds.DatasheetError):
        ds.en_rise(deck)


def test_sample_figures_reads_every_sample_in_order(tmp_path):
    for n, f in ((2, 1.40), (1, 1.30), (3, 1.35)):
        write(tmp_path / "clock" / f"tt_sample_{n}" / "post.log", f"f_mhz = {f}\nswing_pct = 100.1\n")
    write(tmp_path / "clock" / "tt" / "post.log", "f_mhz = 9\n")
    assert ds.sample_figures(tmp_path) == [(1, 1.30), (2, 1.40), (3, 1.35)]


def test_sample_figures_refuses_a_gap_or_a_missing_figure(tmp_path):
    write(tmp_path / "clock" / "tt_sample_1" / "post.log", "f_mhz = 1.3\n")
    write(tmp_path / "clock" / "tt_sample_3" / "post.log", "f_mhz = 1.3\n")
    with pytest.raises(ds.DatasheetError, match="not 1..2"):
        ds.sample_figures(tmp_path)
    write(tmp_path / "clock" / "tt_sample_2" / "post.log", "swing_pct = 100\n")
    with pytest.raises(ds.DatasheetError, match="f_mhz"):
        ds.sample_figures(tmp_path)
    with pytest.raises(ds.DatasheetError):
        ds.sample_figures(tmp_path / "nowhere")


def test_ring_view():
    assert ds.ring_view("* ring, extracted by Magic\n.subckt ring VBN ENQ\n.ends\n") == "extracted"
    assert ds.ring_view("* ring\n.subckt ring VBN ENQ\n.ends\n") == "schematic"
    with pytest.raises(ds.DatasheetError):
        ds.ring_view("* bias\n.subckt bias IREF\n.ends\n")


# -- the table ---------------------------------------------------------------------------------------

def entries(pairs):
    return [{"row": "r", "where": w, "value": v, "unit": "MHz", "netlist": "schematic"} for w, v in pairs]


def test_spread_takes_least_and_greatest_in_either_order():
    a = entries([("tt", 0.19), ("ss_cold", 0.0), ("ff_hot", 0.64)])
    for e in (a, a[::-1]):
        assert ds.spread(e) == ("0 (ss_cold)", "0.19", "0.64 (ff_hot)")
    assert ds.spread(entries([("tt", 6.9584)])) == ("-", "6.958", "-")
    assert ds.spread(entries([("ff_hot", 0.4429)])) == ("0.4429 (ff_hot)", "-", "0.4429 (ff_hot)")
    assert ds.spread(entries([("tt", 2.0), ("ss_cold", 2.0)])) == ("2 (all 2)", "2", "2 (all 2)")
    assert ds.spread([]) == ("-", "-", "-")


def test_limit_text():
    assert ds.limit_text({"min": 1.0, "max": 4.0}) == "1 to 4"
    assert ds.limit_text({"max": 9.0}) == "<= 9"
    assert ds.limit_text({"min": 0.45}) == ">= 0.45"
    assert ds.limit_text({}) == "none (reported)"


SPECS = [
    {"name": "range_low", "figure": "tune.f_lo_mhz", "max": 1.0, "unit": "MHz", "about": "f at 0.5 V",
     "locked": True},
    {"name": "idd", "figure": "power.idd_ua", "max": 9.0, "unit": "uA", "about": "current", "locked": True},
    {"name": "model_agreement", "figure": "model.err_pct", "max": 3.0, "unit": "%", "about": "model",
     "locked": True},
    {"name": "lowend_ck", "figure": "lowend.ck_toggles", "min": 6, "about": "CK edges", "locked": False},
]
BENCHES_CFG = [{"name": "tune", "command": "x", "cell": ["bias", "vtoi", "ring", "schmitt", "div2"]},
               {"name": "power", "command": "x", "cell": ["bias", "vtoi", "ring", "schmitt", "div2"]},
               {"name": "lowend", "deck": "benches/lowend.sp"}]
CELLS_CFG = [{"name": "ring", "layout": "build/ring/ring.gds"}]


def _block(tmp_path, values_text=VALUES_OK, verdicts=None, pending=None):
    write(tmp_path / "benches" / "lowend.sp", "XRING a b c ring\nXSCHM a b schmitt\nXDIV2 a b div2\n")
    pending = {"loutick:spec:model_agreement": "not built"} if pending is None else pending
    return ds.table_block(ds.read_values(write(tmp_path / "v.csv", values_text)), SPECS, BENCHES_CFG,
                          CELLS_CFG, pending, verdicts, "abc1234", "test", "note", root=tmp_path)


def test_table_names_the_commit_the_view_and_a_row_not_measured(tmp_path):
    text = _block(tmp_path, verdicts={"range_low": "pass", "idd": "fail", "model_agreement": "fail"})
    assert text.startswith(ds.BEGIN) and text.rstrip().endswith(ds.END)
    assert "abc1234" in text
    line = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("| ")}
    assert "0 (ss_cold)" in line["range_low"] and "0.6412 (ff_hot)" in line["range_low"]
    assert ds.WHOLE in line["range_low"] and "| met |" in line["range_low"]
    assert "**not met**; NOT listed in signoff/pending" in line["idd"]
    assert "**not measured**" in line["model_agreement"] and "signoff/pending" in line["model_agreement"]
    assert "ring extracted; schmitt, div2 schematic" in line["lowend_ck"]
    assert "NOT listed in signoff/pending" in line["lowend_ck"]          # not measured and not listed
    assert "**not measured**" in line["lowend_ck"]


def test_table_without_report_says_only_what_pending_lists(tmp_path):
    text = _block(tmp_path, pending={"loutick:spec:idd": "over budget"})
    line = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("| ")}
    assert "**listed as not met** in signoff/pending" in line["idd"]
    assert "not listed in signoff/pending" in line["range_low"]
    assert "| met |" not in text


def test_table_refuses_a_row_that_no_configuration_defines(tmp_path):
    with pytest.raises(ds.DatasheetError, match="no configuration"):
        _block(tmp_path, VALUES_OK + "made_up,tt,1.0,,schematic\n")


def test_table_refuses_figures_without_a_verdict(tmp_path):
    with pytest.raises(ds.DatasheetError, match="no verdict"):
        _block(tmp_path, verdicts={"range_low": "pass"})


def test_replace_block_keeps_the_text_around_it():
    doc = f"head\n{ds.BEGIN}\nold\n{ds.END}\ntail\n"
    assert ds.replace_block(doc, f"{ds.BEGIN}\nnew\n{ds.END}\n") == f"head\n{ds.BEGIN}\nnew\n{ds.END}\ntail\n"
    for bad in ("no markers\n", doc + ds.BEGIN + "\n", f"{ds.END}\n{ds.BEGIN}\n"):
        with pytest.raises(ds.DatasheetError):
            ds.replace_block(bad, "x")


def test_read_pending_and_verdicts(tmp_path):
    p = write(tmp_path / "pending", "# comment\nloutick:spec:idd   over 9 uA\nmodel_bench  not built\n")
    assert ds.read_pending(p) == {"loutick:spec:idd": "over 9 uA", "model_bench": "not built"}
    with pytest.raises(ds.DatasheetError):
        ds.read_pending(write(tmp_path / "p2", "lonely_key\n"))
    assert ds.read_verdicts(tmp_path / "none.json") is None
    r = write(tmp_path / "report.json", json.dumps(
        {"checks": {"spec": {"items": [{"name": "idd", "status": "pass"}]}}}))
    assert ds.read_verdicts(r) == {"idd": "pass"}
    with pytest.raises(ds.DatasheetError):
        ds.read_verdicts(write(tmp_path / "bad.json", "{not json"))


def test_check_inputs_refuses_a_run_of_other_sources(tmp_path):
    src = write(tmp_path / "ip" / "ring.spice", "* ring\n")
    digest = hashlib.sha256(src.read_bytes()).hexdigest()
    r = write(tmp_path / "report.json", json.dumps({"inputs": {"ip/ring.spice": digest,
                                                               "build/ring/ring.gds": "0" * 64}}))
    assert "1 netlist" in ds.check_inputs(r, root=tmp_path)
    src.write_text("* ring, changed\n")
    with pytest.raises(ds.DatasheetError, match="ip/ring.spice"):
        ds.check_inputs(r, root=tmp_path)


# -- current and duty of one run ------------------------------------------------------------------------

class _Env:
    vdd = 1.8


class _FakeBench:
    """Returns a 2 MHz CLKOUT of the given duty and a supply source current of -i_ua, as ngspice
    reports a source that delivers current."""

    def __init__(self, duty=0.5, i_ua=5.0, f=2e6):
        self.env, self.duty, self.i, self.f = _Env(), duty, i_ua, f

    def clock(self, vctrl, code, tstop=None, tag="", vectors=()):
        t = np.linspace(0.0, tstop, int(round(tstop / 1e-10)) + 1)
        ph = (t * self.f) % 1.0
        clk = np.where(ph < self.duty, 1.8, 0.0)
        return spice.Result(t=t, v={"v(clkout)": clk, "i(vdds)": np.full_like(t, -self.i * 1e-6)})


def test_power_point_known_answers():
    f, duty, idd, n = ds.power_point(_FakeBench(duty=0.3, i_ua=5.0), 0.8, 2)
    assert f == pytest.approx(2.0, rel=1e-3)
    assert duty == pytest.approx(30.0, abs=0.2)       # the high time, not the low (70)
    assert idd == pytest.approx(5.0, rel=1e-6)        # drawn current positive, not halved or doubled
    assert n == int((benches.T1 - benches.T0) * 2e6)    # whole periods in the window


def test_power_point_uses_the_long_window_below_0p7_v():
    f, _, _, n = ds.power_point(_FakeBench(f=0.6e6), 0.6, 2)
    assert f == pytest.approx(0.6, rel=1e-3)
    assert n >= ds.MIN_PERIODS


def test_power_point_refuses_too_few_periods():
    with pytest.raises(ds.DatasheetError, match="whole periods"):
        ds.power_point(_FakeBench(f=0.2e6), 0.8, 2)


def test_status_of_a_stretch_row_not_measured():
    spec = {"name": "phase_noise", "figure": "pnoise.l100k_dbchz", "max": -105, "stretch": True}
    assert "stretch" in ds.status_of(spec, [], None, {})
    assert ds.status_of(spec, entries([("tt", -110)]), None, {}) == "reported (stretch)"



def test_read_model_csv_groups_curves_by_corner_and_code(tmp_path):
    p = write(tmp_path / "m.csv", "corner,code,vctrl_v,f_mhz\ntt,2,0.6,0.6\ntt,2,0.5,0.2\ntt,1,0.5,0.1\n"
                                  "ff_hot,1,0.5,0.7\n")
    m = ds.read_model_csv(p)
    v, f = m["tt"][2]
    assert v.tolist() == [0.5, 0.6] and f.tolist() == [0.2, 0.6]      # sorted by VCTRL
    assert set(m) == {"tt", "ff_hot"} and set(m["tt"]) == {1, 2}
    with pytest.raises(ds.DatasheetError):
        ds.read_model_csv(write(tmp_path / "bad.csv", "corner,code,vctrl\ntt,2,0.6\n"))
    with pytest.raises(ds.DatasheetError):
        ds.read_model_csv(write(tmp_path / "bad2.csv", "corner,code,vctrl_v,f_mhz\ntt,2,0.6,fast\n"))
