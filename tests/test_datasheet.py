# ------------------------------------------------------------------------------
# test_datasheet.py: tests of the datasheet's readers and summaries
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from dowsefe import MeasureError
from dowsefe import sheet

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

SPECS = {
    "gain": {"name": "gain", "min": 8.5, "max": 11.5},
    "enc": {"name": "enc", "max": 250},
    "leak_shift": {"name": "leak_shift", "max": 25},
    "gain_mc": {"name": "gain_mc", "min": 8.5, "max": 11.5, "samples": 3},
    "baseline_mc": {"name": "baseline_mc", "max": 10, "samples": 16, "statistic": "sigma"},
    "linear_range": {"name": "linear_range", "min": 84},
    "enc_stretch": {"name": "enc_stretch", "max": 150, "stretch": True},
    "pz_gain": {"name": "pz_gain", "min": 44.6, "max": 47.4},
}


def summaries(reasons=None):
    values = sheet.read_values(CASES / "datasheet_values.csv")
    return {name: sheet.summarize(spec, [item for item in values if item["row"] == name], (reasons or {}).get(name))
            for name, spec in SPECS.items()}


def test_min_typ_max_known_answer():
    # values listed max first in gain and min first in enc, so a swap shows
    found = summaries()
    assert (found["gain"]["min"], found["gain"]["max"]) == (8.9, 11.2)
    assert (found["enc"]["min"], found["enc"]["max"]) == (190, 230)
    # two figures at tt: 10.2 is 1.3 from 11.5, nearer its limit than 9.9 is to 8.5
    assert found["gain"]["typ"] == 10.2
    assert found["enc"]["typ"] == 200
    assert found["gain"]["worst"] == 11.2 and found["gain"]["worst_where"] == "ff_hot"
    assert found["enc"]["best"] == 190 and found["enc"]["best_where"] == "ss_cold"


def test_corner_with_conditions_and_samples():
    found = summaries()
    assert (found["leak_shift"]["min"], found["leak_shift"]["typ"], found["leak_shift"]["max"]) == (10.9, 11.1, 11.3)
    # samples: typ is their mean
    assert found["gain_mc"]["typ"] == pytest.approx(10.0)
    assert found["gain_mc"]["samples"] == 3
    assert (found["gain_mc"]["min"], found["gain_mc"]["max"]) == (9.7, 10.3)
    assert found["baseline_mc"]["typ"] == 4.5 and found["baseline_mc"]["samples"] == 0


def test_where_fields():
    assert sheet.parse_where("ss_cold temp=85") == ("ss_cold", None)
    assert sheet.parse_where("tt sample 11") == ("tt", 11)
    assert sheet.parse_where("tt, sigma of 16 samples") == ("tt", None)
    assert sheet.parse_where("") == (None, None)


def test_status_met_open_missed_stretch():
    found = summaries({"linear_range": "three attempts recorded"})
    assert found["gain"]["status"] == "met"
    assert found["linear_range"]["status"] == "open"
    assert found["linear_range"]["best"] == 29.3 and found["linear_range"]["reason"] == "three attempts recorded"
    assert found["enc_stretch"]["status"] == "missed (stretch)"
    assert summaries()["linear_range"]["status"] == "missed"
    assert sheet.summarize({"name": "model_agree", "max": 3}, [], "not built")["status"] == "open"


def test_pending_keys():
    pending = [("dowsefe:spec:linear_range", "low"), ("dowsefe:spec:pm_*", "loops"), ("model", "not built")]
    assert sheet.pending_reason(pending, "dowsefe", "linear_range") == "low"
    assert sheet.pending_reason(pending, "dowsefe", "pm_tune") == "loops"
    assert sheet.pending_reason(pending, "krum_fb", "linear_range") is None
    assert sheet.pending_reason(pending, "dowsefe", "gain") is None


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="line 3"):
        sheet.read_values(CASES / "datasheet_garbled.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\ngain,tt,9.9,mV/fC\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\ngain,tt,9.9,mV/fC\n",
    "row,where,value,unit,netlist\ngain,tt,nan,mV/fC,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,9.9,mV/fC,drawn\n",
    "row,where,value,unit,netlist\ngain,,9.9,mV/fC,schematic\n",
])
def test_bad_values_files(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        sheet.read_values(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        sheet.read_values(CASES / "no_such_values.csv")
    with pytest.raises(MeasureError):
        sheet.read_pending(CASES / "no_such_pending")
    # the generator stops on a build folder with no run in it, and writes nothing
    out = tmp_path / "datasheet.md"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--run", "test run",
                           "--build", str(tmp_path), "--out", str(out)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing input" in done.stderr
    assert not out.exists() and list(tmp_path.iterdir()) == []


def test_model_parameters():
    assert sheet.read_va_parameters(CASES / "datasheet_model.va") == [
        ("gain", "1e13", "", "V/C", "charge gain at the peak"),
        ("tpeak", "1e-6", "from (0:inf)", "s", "peaking time"),
        ("order", "2", "", "", "shaper order"),
    ]


def test_device_areas():
    areas = sheet.device_areas(CASES / "datasheet_leaf.spice", {"sky130_fd_pr__pnp_05v5_W3p40L3p40": 10.0})
    # W is the total width over the fingers: 40 x 2 x 3, not times nf
    assert areas == pytest.approx({"mos": 240.0, "mim": 400.0, "resistor": 50.0, "fixed": 20.0})
    with pytest.raises(MeasureError):
        sheet.device_areas(CASES / "datasheet_leaf.spice", {})


def test_figure_lines(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("leak_na = 1.0012\nsettle_ms = 2.1    * en rising, against\nsettle_ms = 1.2    * supply ramp\n"
                   "* 1 nA by block: fb 123.7\n")
    figures = sheet.read_figures(log)
    assert sheet.figure(figures, "settle_ms", log, "en rising") == 2.1
    with pytest.raises(MeasureError):
        sheet.figure(figures, "settle_ms", log)
    assert sheet.fmt(16898.3) == "16,898" and sheet.fmt(0.0736847) == "0.07368" and sheet.fmt(3.0) == "3"


def load_datasheet_tool():
    import importlib.util
    spec = importlib.util.spec_from_file_location("datasheet_tool", ROOT / "tools" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CLEAN_COMMIT = "at commit " + "0123456789abcdef" * 2 + "01234567, a clean tree"


@pytest.mark.parametrize("inl_text, rate_text, shown, left_out", [
    # both pass: both listed with their pictures
    (f"Record check: passed. x\n{CLEAN_COMMIT}\n", f"Record check: passed. x\n{CLEAN_COMMIT}\n",
     ["inl.md", "inl.png", "rate.md", "rate.png"], []),
    # the INL check failed: its record and picture are left out, the rate's stay
    (f"Record check: failed. 1 failure\n{CLEAN_COMMIT}\n", f"Record check: passed. x\n{CLEAN_COMMIT}\n",
     ["rate.md", "rate.png"], ["inl.md"]),
    # passed, but made from a tree with uncommitted changes: left out
    ("Record check: passed. x\nat commit " + "ab" * 20 + " with uncommitted changes\n",
     f"Record check: passed. x\n{CLEAN_COMMIT}\n", ["rate.md", "rate.png"], ["inl.md"]),
    # no check line at all (an older record): left out, in the other order too
    (f"Record check: passed. x\n{CLEAN_COMMIT}\n", f"{CLEAN_COMMIT}\n", ["inl.md", "inl.png"], ["rate.md"]),
])
def test_records_published_only_when_checked(tmp_path, inl_text, rate_text, shown, left_out):
    tool = load_datasheet_tool()
    folder = tmp_path / "records"
    folder.mkdir()
    (folder / "inl.md").write_text(inl_text)
    (folder / "rate.md").write_text(rate_text)
    (folder / "inl.png").write_bytes(b"png")
    (folder / "rate.png").write_bytes(b"png")
    ds = tool.Sheet("test run", str(tmp_path))
    text = "\n".join(tool.section_records(ds, str(folder)))
    for name in shown:
        assert f"records/{name}" in text
    for name in left_out:
        assert f"record {name} is left out" in text
        assert f"records/{name}" not in text and f"records/{name[:-3]}.png" not in text


def test_record_unreadable_fails(tmp_path):
    tool = load_datasheet_tool()
    with pytest.raises(MeasureError):
        tool.record_state(str(tmp_path / "missing.md"))
