# ------------------------------------------------------------------------------
# test_records.py: tests of the records' checks and their clean-tree rule
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def records():
    spec = importlib.util.spec_from_file_location("records_tool", ROOT / "tools" / "records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_inl_check_bound(records):
    # 0.09 % FS apart holds, 0.11 does not, whichever side the model is on
    assert records.inl_check({"0 nA": 0.32, "1 nA": 0.37}, {"0 nA": 0.41, "1 nA": 0.28}) == {}
    failed = records.inl_check({"0 nA": 0.32, "1 nA": 0.37}, {"0 nA": 0.43, "1 nA": 0.37})
    assert list(failed) == ["tt 0 nA INL check"] and "+0.110" in failed["tt 0 nA INL check"]
    failed = records.inl_check({"0 nA": 0.43, "1 nA": 0.37}, {"0 nA": 0.32, "1 nA": 0.37})
    assert list(failed) == ["tt 0 nA INL check"] and "-0.110" in failed["tt 0 nA INL check"]
    # the record of commit 4f73e1a: 0.689 against 0.329 fails
    assert "tt 0 nA INL check" in records.inl_check({"0 nA": 0.329, "1 nA": 0.375}, {"0 nA": 0.689, "1 nA": 0.693})


def test_inl_check_missing_fails(records):
    failed = records.inl_check({"0 nA": 0.32}, {"0 nA": 0.32, "1 nA": 0.37})
    assert list(failed) == ["tt 1 nA INL check"] and "not run" in failed["tt 1 nA INL check"]
    assert len(records.inl_check({}, {})) == 2


def test_burst_check_bound(records):
    transistor = {"baseline_shift_pct": -3.268}
    # 17% apart holds (the record of commit 4f73e1a), 25% does not, on either side
    assert records.burst_check(transistor, {"baseline_shift_pct": -2.707}) == {}
    assert records.burst_check(transistor, {"baseline_shift_pct": -2.45}) != {}
    assert records.burst_check(transistor, {"baseline_shift_pct": -4.09}) != {}
    # the wrong sign is far off
    assert records.burst_check(transistor, {"baseline_shift_pct": 3.268}) != {}


def test_burst_check_missing_fails(records):
    assert "not run" in records.burst_check(None, {"baseline_shift_pct": -3.0})["tt burst check"]
    assert "not run" in records.burst_check({"baseline_shift_pct": -3.0}, None)["tt burst check"]
    # an empty result is not a pass either
    assert records.burst_check({"baseline_shift_pct": -3.0}, {}) != {}


def test_status_line(records):
    assert records.status_line({}).startswith(records.CHECK_PASSED)
    line = records.status_line({"tt burst check": "off"})
    assert line.startswith(records.CHECK_FAILED) and "1 failure " in line


def test_dirty_tree_refused(records, monkeypatch, capsys):
    ran = []
    monkeypatch.setattr(records, "changes", lambda: " M model/dowsefe.va")
    monkeypatch.setattr(records, "inl_record", lambda: ran.append("inl") or 0)
    assert records.main(["inl"]) == 2
    assert ran == [] and "uncommitted changes" in capsys.readouterr().err
    monkeypatch.setattr(records, "changes", lambda: "")
    assert records.main(["inl"]) == 0 and ran == ["inl"]


def test_commit_name(records, monkeypatch):
    monkeypatch.setattr(records, "git", lambda *args: "ab" * 20)
    monkeypatch.setattr(records, "changes", lambda: "")
    assert records.commit_name() == "ab" * 20 + ", a clean tree"
    monkeypatch.setattr(records, "changes", lambda: " M x")
    assert records.commit_name().endswith("with uncommitted changes")


def test_schematic_flag(records, monkeypatch):
    # every signoff run of the record takes --schematic, and the record says so; none without it
    for name in ("MODEL_COMMAND", "INL_BENCH", "BURST_BENCH", "PARTS", "MAKE_FLAGS"):
        monkeypatch.setattr(records, name, getattr(records, name))
    monkeypatch.setattr(records, "changes", lambda: "")
    monkeypatch.setattr(records, "inl_record", lambda: 0)
    assert records.main(["inl"]) == 0
    assert "--schematic" not in records.MODEL_COMMAND + records.INL_BENCH + records.BURST_BENCH
    assert records.main(["inl", "--schematic"]) == 0
    for command in (records.MODEL_COMMAND, records.INL_BENCH, records.BURST_BENCH):
        assert command.count("--schematic") == 1
    assert records.PARTS == records.SCHEMATIC_PARTS and "--schematic" in records.MAKE_FLAGS


def test_usage(records):
    assert records.main([]) == 2
    assert records.main(["burst-post", "--short"]) == 2
    assert records.main(["burst-post", "--schematic"]) == 2
    assert records.main(["nothing"]) == 2
